* a well sweep whose first isolated shape comes out negative at one bias
V1 a 0 1
R1 a 0 1k
.control
op
setplot new
let bias = vector(15) * 0.15
let c_nwell1 = vector(15) * 0 + 1e-14
let c_nwell2 = c_nwell1
let c_nwell3 = c_nwell1
let c_isolated1 = c_nwell1
let c_isolated1[3] = -1e-15
let c_isolated2 = c_nwell1
let c_isolated3 = c_nwell1
write wells.raw bias c_nwell1 c_nwell2 c_nwell3 c_isolated1 c_isolated2 c_isolated3
.endc
.end
