ac post: tap 5 settles on a shelf set by -D shelf (ohms) and -D gain (siemens), the other taps are 50 MHz poles
vin vin 0 DC 0 AC 1

* the other taps: a transconductance into 1 kOhm and C, read through a 0 V source
.param rload=1k twopi=6.283185307179586
g1 0 n1 vin 0 -1m
r1 n1 s1 {rload}
v1 s1 0 0
c1 n1 0 {1/(twopi*rload*50meg)}
g2 0 n2 vin 0 1m
r2 n2 s2 {rload}
v2 s2 0 0
c2 n2 0 {1/(twopi*rload*50meg)}
g3 0 n3 vin 0 -1m
r3 n3 s3 {rload}
v3 s3 0 0
c3 n3 0 {1/(twopi*rload*50meg)}
g4 0 n4 vin 0 1m
r4 n4 s4 {rload}
v4 s4 0 0
c4 n4 0 {1/(twopi*rload*50meg)}
g6 0 n6 vin 0 1m
r6 n6 s6 {rload}
v6 s6 0 0
c6 n6 0 {1/(twopi*rload*50meg)}
g7 0 n7 vin 0 -1m
r7 n7 s7 {rload}
v7 s7 0 0
c7 n7 0 {1/(twopi*rload*50meg)}
g8 0 n8 vin 0 1m
r8 n8 s8 {rload}
v8 s8 0 0
c8 n8 0 {1/(twopi*rload*50meg)}
g9 0 n9 vin 0 -1m
r9 n9 s9 {rload}
v9 s9 0 0
c9 n9 0 {1/(twopi*rload*50meg)}

* tap 5: the current splits between the load and rs in series with cs, so the response falls from 1
* to rs/(rload + rs) with a pole at 1/(2 pi (rload + rs) cs)
g5 0 n5 vin 0 -1m
r5 n5 s5 {rload}
v5 s5 0 0
rs n5 m5 1k
cs m5 0 10p

.control
alter @rs[resistance] = $shelf
alter @g5[gain] = $gain
ac dec 40 1k 10g
let ifold1 = v1#branch
let ifold2 = v2#branch
let ifold3 = v3#branch
let ifold4 = v4#branch
let ifold5 = v5#branch
let ifold6 = v6#branch
let ifold7 = v7#branch
let ifold8 = v8#branch
let ifold9 = v9#branch
let bias1 = 0 * frequency + 0.76768
let bias2 = 0 * frequency + 0.87422
let bias3 = 0 * frequency + 0.98076
let bias4 = 0 * frequency + 1.08730
let bias5 = 0 * frequency + 1.19384
let bias6 = 0 * frequency + 1.30038
let bias7 = 0 * frequency + 1.40692
let bias8 = 0 * frequency + 1.51346
let bias9 = 0 * frequency + 1.62000
write ac.raw ifold1 ifold2 ifold3 ifold4 ifold5 ifold6 ifold7 ifold8 ifold9 bias1 bias2 bias3 bias4 bias5 bias6 bias7 bias8 bias9
.endc
.end
