ac post: nine single poles from 20 MHz to 100 MHz, folded signs, taps from -D low and -D step
vin vin 0 DC 0 AC 1

* each response is a transconductance into 1 kOhm and C, read through a 0 V source
.param rload=1k twopi=6.283185307179586
g1 0 n1 vin 0 -1m
r1 n1 s1 {rload}
v1 s1 0 0
c1 n1 0 {1/(twopi*rload*20meg)}
g2 0 n2 vin 0 1m
r2 n2 s2 {rload}
v2 s2 0 0
c2 n2 0 {1/(twopi*rload*30meg)}
g3 0 n3 vin 0 -1m
r3 n3 s3 {rload}
v3 s3 0 0
c3 n3 0 {1/(twopi*rload*40meg)}
g4 0 n4 vin 0 1m
r4 n4 s4 {rload}
v4 s4 0 0
c4 n4 0 {1/(twopi*rload*50meg)}
g5 0 n5 vin 0 -1m
r5 n5 s5 {rload}
v5 s5 0 0
c5 n5 0 {1/(twopi*rload*60meg)}
g6 0 n6 vin 0 1m
r6 n6 s6 {rload}
v6 s6 0 0
c6 n6 0 {1/(twopi*rload*70meg)}
g7 0 n7 vin 0 -1m
r7 n7 s7 {rload}
v7 s7 0 0
c7 n7 0 {1/(twopi*rload*80meg)}
g8 0 n8 vin 0 1m
r8 n8 s8 {rload}
v8 s8 0 0
c8 n8 0 {1/(twopi*rload*90meg)}
g9 0 n9 vin 0 -1m
r9 n9 s9 {rload}
v9 s9 0 0
c9 n9 0 {1/(twopi*rload*100meg)}

.control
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
let bias1 = 0 * frequency + $low
let bias2 = 0 * frequency + $low + 1 * $step
let bias3 = 0 * frequency + $low + 2 * $step
let bias4 = 0 * frequency + $low + 3 * $step
let bias5 = 0 * frequency + $low + 4 * $step
let bias6 = 0 * frequency + $low + 5 * $step
let bias7 = 0 * frequency + $low + 6 * $step
let bias8 = 0 * frequency + $low + 7 * $step
let bias9 = 0 * frequency + $low + 8 * $step
write ac.raw ifold1 ifold2 ifold3 ifold4 ifold5 ifold6 ifold7 ifold8 ifold9 bias1 bias2 bias3 bias4 bias5 bias6 bias7 bias8 bias9
.endc
.end
