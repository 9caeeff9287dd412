* TABIS noise: OTA1 and OTA2 in their phase-2 networks, small-signal noise estimates
* KLU breaks .noise in this ngspice, so the deck keeps the Sparse solver.
.option num_threads=1 sparse
* int1's blocks alone, simulated from their schematics (estimated wire loads included)
.include build/spice/tabis_ota1.spice
.include build/spice/tabis_cmfb1.spice
.include build/spice/tabis_cap1.spice
.include build/spice/tabis_sw1.spice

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

* PHASE 2 HELD: P2 and P2D high, P1, P1D and RST low
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
* DAC with y = 1: the P halves on VREFP, the N halves on VREFN
vdpp dpp_b 0 0
vdpn dpn 0 0
vdnp dnp_b 0 {vdd}
vdnn dnn 0 {vdd}
vinp inp_s 0 {vdd/2}
rinp inp_s inp 1k
vinn inn_s 0 {vdd/2}
rinn inn_s inn 1k
ven en 0 {vdd}
xbias vdd vss ibias en vbp vbpc vbnc vbn tabis_bias

* FIRST INTEGRATOR
* vt1 sits in series with OTA1's inverting input: it is the input to which .noise refers OTA1's noise.
xota1 vdd vss x1n g1p o1p o1n cmc1 vbp vbpc vbnc vbn tabis_ota1
vt1 x1p g1p dc 0 ac 1
xcmfb1 vdd vss o1p o1n cmc1 vcm vbn p1 p1b p2 p2b rst rstb tabis_cmfb1
xcap1 vss b1p t1p b1n t1n x1p o1p x1n o1n tabis_cap1
xsw1 vdd vss inp inn vrefp vrefn vcm b1p b1n t1p t1n x1p x1n o1p o1n
+ p1 p1b p1d p1db p2 p2b dpp_b dpn dnp_b dnn rst rstb tabis_sw1

* SECOND INTEGRATOR
xota2 vdd vss x2n g2p o2p o2n cmc2 vbp vbpc vbnc vbn tabis_ota2
vt2 x2p g2p dc 0 ac 1
xcmfb2 vdd vss o2p o2n cmc2 vcm vbn p1 p1b p2 p2b rst rstb tabis_cmfb2
xcap2 vss b2p t2p d2p b2n t2n d2n x2p o2p x2n o2n tabis_cap2
xsw2 vdd vss o1p o1n vrefp vrefn vcm b2p b2n d2p d2n t2p t2n x2p x2n o2p o2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dpp_b dpn dnp_b dnn rst rstb tabis_sw2
* comparator inputs, est.
ccompp o2p 0 10f
ccompn o2n 0 10f

* OPERATING-POINT HINTS
.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(x1p)={vdd/2-0.5} v(x1n)={vdd/2-0.5}
+ v(t1p)={vdd/2-0.5} v(t1n)={vdd/2-0.5}
.nodeset v(o2p)={vdd/2} v(o2n)={vdd/2} v(x2p)={vdd/2-0.5} v(x2n)={vdd/2-0.5}
+ v(t2p)={vdd/2-0.5} v(t2n)={vdd/2-0.5}

* DC CLOSURE
* Phase 2 leaves the summing nodes and CMC on capacitors only. These noiseless paths hold each summing
* node at VREFN plus its output's distance from VCM, and CMC at VBN plus the output CM error, as the
* switched circuit does. Above a fraction of a hertz they are open.
bdc1p dc1p 0 v=v(vrefn)+v(o1p)-v(vcm)
bdc1n dc1n 0 v=v(vrefn)+v(o1n)-v(vcm)
bdc1c dc1c 0 v=v(vbn)+(v(o1p)+v(o1n))/2-v(vcm)
ldc1p dc1p x1p 1e12
ldc1n dc1n x1n 1e12
ldc1c dc1c cmc1 1e12
bdc2p dc2p 0 v=v(vrefn)+v(o2p)-v(vcm)
bdc2n dc2n 0 v=v(vrefn)+v(o2n)-v(vcm)
bdc2c dc2c 0 v=v(vbn)+(v(o2p)+v(o2n))/2-v(vcm)
ldc2p dc2p x2p 1e12
ldc2n dc2n x2n 1e12
ldc2c dc2c cmc2 1e12

* POLY RESISTOR PROBE
* A kit resistor of the kind the clock generator uses, apart from the circuit, shows that poly
* resistors make their thermal noise at this corner.
iprobe 0 rprobe dc 10u ac 1
xrprobe rprobe 0 vss sky130_fd_pr__res_high_po_0p35 l=5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* OPERATING POINT
let out_dm1_v = v(o1p)-v(o1n)
let out_dm2_v = v(o2p)-v(o2n)
let out_cm1_v = (v(o1p)+v(o1n))/2-v(vcm)
let out_cm2_v = (v(o2p)+v(o2n))/2-v(vcm)
let sum_cm1_v = (v(x1p)+v(x1n))/2-v(vrefn)
let sum_cm2_v = (v(x2p)+v(x2n))/2-v(vrefn)
let probe_ohm = v(rprobe)/10u
let ok1 = abs(out_dm1_v) lt 0.05 and abs(out_cm1_v) lt 0.05 and abs(sum_cm1_v) lt 0.05
let ok2 = abs(out_dm2_v) lt 0.05 and abs(out_cm2_v) lt 0.05 and abs(sum_cm2_v) lt 0.05
wrdata noise_op.txt out_dm1_v out_cm1_v sum_cm1_v out_dm2_v out_cm2_v sum_cm2_v probe_ohm
* A wrong operating point stops the run: the missing vector is an ngspice error.
if ok1 and ok2
  echo "noise: operating point held"
else
  echo "noise: operating point wrong, no noise run"
  print operating_point_wrong
end

* NOISE RUNS
* Each output is the differential top plate of the integrator's sampling capacitor, whose charge
* the switch takes with it at the end of phase 2. The last field asks for every device's part.
* The sweeps end at 100 GHz: the pair's body resistors feed noise through its gate-to-body
* capacitance that stays nearly flat to 10 GHz, and the spectrum must roll off inside the data.
noise v(t1p,t1n) vt1 dec 20 1 100g 1
setplot noise1
wrdata noise_ota1.txt all
noise v(t2p,t2n) vt2 dec 20 1 100g 1
setplot noise3
wrdata noise_ota2.txt all
noise v(rprobe) iprobe dec 5 10 1meg 1
setplot noise5
wrdata noise_probe.txt all
.endc
.end
