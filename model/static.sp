* TABIS model: DC transfer of OTA1 and OTA2
.option num_threads=1 rshunt=1e13
.include build/spice/tabis_ota1.spice

* SUPPLIES AND REFERENCES
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vss vss 0 0
vrefp vrefp_s 0 {vdd/2+0.5}
rrefp vrefp_s vrefp 100
vrefn vrefn_s 0 {vdd/2-0.5}
rrefn vrefn_s vrefn 100
vcm vcm_s 0 {vdd/2}
rcm vcm_s vcm 100
ibias 0 ibias 10u
ribias ibias 0 10meg
ven en 0 {vdd}
xbias vdd vss ibias en vbp vbpc vbnc vbn tabis_bias

* OTAS
* At DC the integrators' capacitors are open and their switches carry only leakage, so each OTA is
* swept on its own; the switched networks left floating nodes that failed the sweep's operating points.
xota1 vdd vss x1n x1p o1p o1n cmc1 vbp vbpc vbnc vbn tabis_ota1
xota2 vdd vss x2n x2p o2p o2n cmc2 vbp vbpc vbnc vbn tabis_ota2

* SUMMING-NODE DRIVE
* The summing nodes sit on capacitors only, so each OTA's differential input is set for DC through
* an inductor, around VREFN, and CMC is held for DC at VBN plus the output CM error as the SC CMFB
* holds it. The sweep reads each output against its input.
vd1 d1 0 0
bx1p dx1p 0 v=v(vrefn)+v(d1)/2
bx1n dx1n 0 v=v(vrefn)-v(d1)/2
lx1p dx1p x1p 1e12
lx1n dx1n x1n 1e12
bc1 dc1 0 v=v(vbn)+(v(o1p)+v(o1n))/2-v(vcm)
lc1 dc1 cmc1 1e12
vd2 d2 0 0
bx2p dx2p 0 v=v(vrefn)+v(d2)/2
bx2n dx2n 0 v=v(vrefn)-v(d2)/2
lx2p dx2p x2p 1e12
lx2n dx2n x2n 1e12
bc2 dc2 0 v=v(vbn)+(v(o2p)+v(o2n))/2-v(vcm)
lc2 dc2 cmc2 1e12

.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(o1p) v(o1n) v(o2p) v(o2n) v(d1) v(d2)
* Each sweep starts at zero and walks out to a rail, so every point starts from its neighbour's
* solution; a sweep that starts at the rail fails its first operating point.
dc vd1 0 3m 4u
let out1 = v(o1p)-v(o1n)
let in1 = v(d1)
wrdata static_ota1_up.txt in1 out1
dc vd1 0 -3m -4u
let out1 = v(o1p)-v(o1n)
let in1 = v(d1)
wrdata static_ota1_down.txt in1 out1
dc vd2 -300u 300u 10u
let out2 = v(o2p)-v(o2n)
let in2 = v(d2)
wrdata static_ota2.txt in2 out2
.endc
.end
