* TABIS stability: loop gains of both integrators in phase 2 and of int1 holding in phase 1
* rshunt puts 10 Tohm from every node to ground. Without it the operating point failed at ff,
* 1.98 V and -40 C (singular matrix after gmin and source stepping). Beside the summing nodes'
* picofarads it acts below 0.1 Hz, and the DC closure's inductors short it at DC.
.option num_threads=1 rshunt=1e13
* int1's blocks from their schematics without estimated wire loads, as the make file assembles them.
* A probe cannot break OTA1's output inside the extracted int1, so OTA1 and int1's summing, top-plate,
* output and CMC nets carry the extracted capacitors and dummy devices instead, written by
* layout/ota1_loads.py. Capacitors from these nets to any other net go to VSS, and int1's other nets
* (bottom plates, bootstraps, clock lines) carry no wiring load in these loops.
.include build/spice/tabis_int1.spice
.include build/spice/tabis_ota1_drawn.spice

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
xota1 vdd vss x1n x1p ao1p ao1n cmc1 vbp vbpc vbnc vbn tabis_ota1_drawn
xwire1 x1p x1n t1p t1n o1p o1n cmc1 vss tabis_int1_wiring
xcmfb1 vdd vss o1p o1n cmc1 vcm vbn p1 p1b p2 p2b rst rstb tabis_cmfb1
xcap1 vss b1p t1p b1n t1n x1p o1p x1n o1n tabis_cap1
xsw1 vdd vss inp inn vrefp vrefn vcm b1p b1n t1p t1n x1p x1n o1p o1n
+ p1 p1b p1d p1db p2 p2b dpp_b dpn dnp_b dnn rst rstb tabis_sw1

* SECOND INTEGRATOR
xota2 vdd vss x2n x2p ao2p ao2n cmc2 vbp vbpc vbnc vbn tabis_ota2
xcmfb2 vdd vss o2p o2n cmc2 vcm vbn p1 p1b p2 p2b rst rstb tabis_cmfb2
xcap2 vss b2p t2p d2p b2n t2n d2n x2p o2p x2n o2n tabis_cap2
xsw2 vdd vss o1p o1n vrefp vrefn vcm b2p b2n d2p d2n t2p t2n x2p x2n o2p o2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dpp_b dpn dnp_b dnn rst rstb tabis_sw2

* COMPARATOR
* In phase 2 the strobe is low: the latch precharges and its input pair has no tail current.
vstb stb 0 0
xcomp vdd vss o2p o2n stb p1 rst y yb tabis_comp

* FIRST INTEGRATOR HOLDING IN PHASE 1
* A second copy of int1 with P1 and P1D high: Cf1 alone closes OTA1, whose output drives Cs2 of int2
* through int2's bootstrapped sampling switches. OTA2 is off this loop, so its summing node and
* output are held by sources. The copy has its own bias cell, so that the phase-2 loops see the bias
* lines loaded as in the modulator.
ibiash 0 hibias 10u
ribiash hibias 0 10meg
xbiash vdd vss hibias en hvbp hvbpc hvbnc hvbn tabis_bias
vhp1 hp1 0 {vdd}
vhp1b hp1b 0 0
vhp2 hp2 0 0
vhp2b hp2b 0 {vdd}
vhp1d hp1d 0 {vdd}
vhp1db hp1db 0 0
vhp2d hp2d 0 0
vhp2db hp2db 0 {vdd}
* DAC selects are gated by P2D, so every DAC switch is off
vhdpp hdpp_b 0 {vdd}
vhdpn hdpn 0 0
vhdnp hdnp_b 0 {vdd}
vhdnn hdnn 0 0
xota1h vdd vss hx1n hx1p hao1p hao1n hcmc1 hvbp hvbpc hvbnc hvbn tabis_ota1_drawn
xwire1h hx1p hx1n ht1p ht1n ho1p ho1n hcmc1 vss tabis_int1_wiring
xcmfb1h vdd vss ho1p ho1n hcmc1 vcm hvbn hp1 hp1b hp2 hp2b rst rstb tabis_cmfb1
xcap1h vss hb1p ht1p hb1n ht1n hx1p ho1p hx1n ho1n tabis_cap1
xsw1h vdd vss inp inn vrefp vrefn vcm hb1p hb1n ht1p ht1n hx1p hx1n ho1p ho1n
+ hp1 hp1b hp1d hp1db hp2 hp2b hdpp_b hdpn hdnp_b hdnn rst rstb tabis_sw1
xcap2h vss hb2p ht2p hd2p hb2n ht2n hd2n hx2p ho2p hx2n ho2n tabis_cap2
xsw2h vdd vss ho1p ho1n vrefp vrefn vcm hb2p hb2n hd2p hd2n ht2p ht2n hx2p hx2n ho2p ho2n
+ hp1 hp1b hp1d hp1db hp2 hp2b hp2d hp2db hdpp_b hdpn hdnp_b hdnn rst rstb tabis_sw2
vhx2p hx2p vrefn 0
vhx2n hx2n vrefn 0
vho2p ho2p vcm 0
vho2n ho2n vcm 0

* OPERATING-POINT HINTS
* Without them the first Newton steps diverge once the switch cells' bootstraps are in, and neither
* gmin nor source stepping recovers. They only start the solution at the expected point.
.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(ao1p)={vdd/2} v(ao1n)={vdd/2} v(x1p)={vdd/2-0.5}
+ v(x1n)={vdd/2-0.5} v(t1p)={vdd/2-0.5} v(t1n)={vdd/2-0.5}
.nodeset v(o2p)={vdd/2} v(o2n)={vdd/2} v(ao2p)={vdd/2} v(ao2n)={vdd/2} v(x2p)={vdd/2-0.5}
+ v(x2n)={vdd/2-0.5} v(t2p)={vdd/2-0.5} v(t2n)={vdd/2-0.5}
.nodeset v(ho1p)={vdd/2} v(ho1n)={vdd/2} v(hao1p)={vdd/2} v(hao1n)={vdd/2} v(hx1p)={vdd/2-0.5}
+ v(hx1n)={vdd/2-0.5} v(hb2p)={vdd/2} v(hb2n)={vdd/2}

* LOOP PROBES
* Each output is broken by a series source (vi) with a current source (ii) on the network side; the
* two runs of each mode give the return ratio. Differential mode drives the halves in antiphase.
vi1p o1p ao1p dc 0 ac 0
vi1n o1n ao1n dc 0 ac 0
ii1p 0 o1p dc 0 ac 0
ii1n 0 o1n dc 0 ac 0
vi2p o2p ao2p dc 0 ac 0
vi2n o2n ao2n dc 0 ac 0
ii2p 0 o2p dc 0 ac 0
ii2n 0 o2n dc 0 ac 0
vi1hp ho1p hao1p dc 0 ac 0
vi1hn ho1n hao1n dc 0 ac 0
ii1hp 0 ho1p dc 0 ac 0
ii1hn 0 ho1n dc 0 ac 0

* DC CLOSURE
* Both phases leave the summing nodes and CMC on capacitors only. These paths hold each summing node
* at VREFN plus its output's distance from VCM, and CMC at VBN plus the output CM error, as the
* switched circuit does. They open above a fraction of a hertz, so the AC loops are those of the phase.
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
bdc1hp dc1hp 0 v=v(vrefn)+v(ho1p)-v(vcm)
bdc1hn dc1hn 0 v=v(vrefn)+v(ho1n)-v(vcm)
bdc1hc dc1hc 0 v=v(hvbn)+(v(ho1p)+v(ho1n))/2-v(vcm)
ldc1hp dc1hp hx1p 1e12
ldc1hn dc1hn hx1n 1e12
ldc1hc dc1hc hcmc1 1e12
* The boost capacitors of int2's sampling switches keep their phase-2 charge in phase 1, which no DC
* solution knows: left alone they float to about 0.9 V of gate drive. These paths put each boosted
* gate a full VDD above the switch input, the most the bootstrap gives, so OTA1 sees Cs2 through the
* lowest switch resistance. The inner net names are checked through the gate drive below.
bdc2hp dc2hp 0 v=v(ho1p)+v(vdd)
bdc2hn dc2hn 0 v=v(ho1n)+v(vdd)
ldc2hp dc2hp xsw2h.ctopp 1e12
ldc2hn dc2hn xsw2h.ctopn 1e12

* TAIL REPLICAS
* Same size and bias as each OTA tail, drain copied from it, to read the tail's saturation voltage.
brt1 rt1 0 v=v(xota1.tail)
xrt1 rt1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=316.8 nf=12 ad=45.936 as=53.592 pd=320.28 ps=373.66
brt2 rt2 0 v=v(xota2.tail)
xrt2 rt2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
brt1h rt1h 0 v=v(xota1h.tail)
xrt1h rt1h hvbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=316.8 nf=12 ad=45.936 as=53.592 pd=320.28 ps=373.66

.control
set num_threads=1
save v(vdd) v(vcm) v(vrefn) v(ao1p) v(ao1n) v(ao2p) v(ao2n) v(x1p) v(x1n) v(x2p) v(x2n)
save v(xota1.tail) v(xota2.tail) v(o1p) v(o1n) v(o2p) v(o2n)
save v(hao1p) v(hao1n) v(hx1p) v(hx1n) v(ho1p) v(ho1n) v(xota1h.tail) v(xsw2h.boostp) v(xsw2h.boostn)
save vi1p#branch vi1n#branch vi2p#branch vi2n#branch vi1hp#branch vi1hn#branch
op

* OPERATING POINT
let vcm_v = v(vcm)
let out_cm1_v = (v(ao1p)+v(ao1n))/2
let out_cm2_v = (v(ao2p)+v(ao2n))/2
let out_dm1_v = v(ao1p)-v(ao1n)
let out_dm2_v = v(ao2p)-v(ao2n)
let sum_cm1_v = (v(x1p)+v(x1n))/2
let sum_cm2_v = (v(x2p)+v(x2n))/2
let out_cm1_hold_v = (v(hao1p)+v(hao1n))/2
let out_dm1_hold_v = v(hao1p)-v(hao1n)
let sum_cm1_hold_v = (v(hx1p)+v(hx1n))/2
let boost_vgs_hold_v = min(v(xsw2h.boostp)-v(ho1p), v(xsw2h.boostn)-v(ho1n))
let sum_ref_v = v(vrefn)
let tail_vsd_margin1_mv = 1000*(v(vdd)-v(xota1.tail)-abs(@m.xrt1.msky130_fd_pr__pfet_01v8[vdsat]))
let tail_vsd_margin2_mv = 1000*(v(vdd)-v(xota2.tail)-abs(@m.xrt2.msky130_fd_pr__pfet_01v8[vdsat]))
let tail_vsd_margin1_hold_mv = 1000*(v(vdd)-v(xota1h.tail)-abs(@m.xrt1h.msky130_fd_pr__pfet_01v8[vdsat]))
let ok1 = abs(out_cm1_v-vcm_v) lt 0.05 and abs(out_dm1_v) lt 0.05 and abs(sum_cm1_v-sum_ref_v) lt 0.05
let ok2 = abs(out_cm2_v-vcm_v) lt 0.05 and abs(out_dm2_v) lt 0.05 and abs(sum_cm2_v-sum_ref_v) lt 0.05
let ok1h = abs(out_cm1_hold_v-vcm_v) lt 0.05 and abs(out_dm1_hold_v) lt 0.05 and abs(sum_cm1_hold_v-sum_ref_v) lt 0.05
let ok1h = ok1h and abs(boost_vgs_hold_v-v(vdd)) lt 0.05
let op_ok = ok1 and ok2 and ok1h

* LOOP RUNS
* ac1..ac4 first integrator (DM voltage, DM current, CM voltage, CM current), ac5..ac8 second,
* ac9..ac12 first integrator holding
alter @vi1p[acmag]=1
alter @vi1n[acmag]=1
alter @vi1n[acphase]=180
ac dec 20 1 1e9
alter @vi1p[acmag]=0
alter @vi1n[acmag]=0
alter @ii1p[acmag]=1
alter @ii1n[acmag]=1
alter @ii1n[acphase]=180
ac dec 20 1 1e9
alter @ii1p[acmag]=0
alter @ii1n[acmag]=0
alter @vi1p[acmag]=1
alter @vi1n[acmag]=1
alter @vi1n[acphase]=0
ac dec 20 1 1e9
alter @vi1p[acmag]=0
alter @vi1n[acmag]=0
alter @ii1p[acmag]=1
alter @ii1n[acmag]=1
alter @ii1n[acphase]=0
ac dec 20 1 1e9
alter @ii1p[acmag]=0
alter @ii1n[acmag]=0

alter @vi2p[acmag]=1
alter @vi2n[acmag]=1
alter @vi2n[acphase]=180
ac dec 20 1 1e9
alter @vi2p[acmag]=0
alter @vi2n[acmag]=0
alter @ii2p[acmag]=1
alter @ii2n[acmag]=1
alter @ii2n[acphase]=180
ac dec 20 1 1e9
alter @ii2p[acmag]=0
alter @ii2n[acmag]=0
alter @vi2p[acmag]=1
alter @vi2n[acmag]=1
alter @vi2n[acphase]=0
ac dec 20 1 1e9
alter @vi2p[acmag]=0
alter @vi2n[acmag]=0
alter @ii2p[acmag]=1
alter @ii2n[acmag]=1
alter @ii2n[acphase]=0
ac dec 20 1 1e9
alter @ii2p[acmag]=0
alter @ii2n[acmag]=0

alter @vi1hp[acmag]=1
alter @vi1hn[acmag]=1
alter @vi1hn[acphase]=180
ac dec 20 1 1e9
alter @vi1hp[acmag]=0
alter @vi1hn[acmag]=0
alter @ii1hp[acmag]=1
alter @ii1hn[acmag]=1
alter @ii1hn[acphase]=180
ac dec 20 1 1e9
alter @ii1hp[acmag]=0
alter @ii1hn[acmag]=0
alter @vi1hp[acmag]=1
alter @vi1hn[acmag]=1
alter @vi1hn[acphase]=0
ac dec 20 1 1e9
alter @vi1hp[acmag]=0
alter @vi1hn[acmag]=0
alter @ii1hp[acmag]=1
alter @ii1hn[acmag]=1
alter @ii1hn[acphase]=0
ac dec 20 1 1e9

* RETURN RATIOS
* Tian's two-injection formula on the half-circuit quantities, with the probe current taken from the
* OTA side to the network side.
let v1 = (ac1.v(o1p)-ac1.v(o1n))/2
let i1 = (ac1.i(vi1n)-ac1.i(vi1p))/2
let v2 = (ac2.v(o1p)-ac2.v(o1n))/2
let i2 = (ac2.i(vi1n)-ac2.i(vi1p))/2
let t_int1 = -1/(1-1/(2*(v1*i2-i1*v2)+v1-i2))
let v1 = (ac3.v(o1p)+ac3.v(o1n))/2
let i1 = -(ac3.i(vi1n)+ac3.i(vi1p))/2
let v2 = (ac4.v(o1p)+ac4.v(o1n))/2
let i2 = -(ac4.i(vi1n)+ac4.i(vi1p))/2
let t_cm1 = -1/(1-1/(2*(v1*i2-i1*v2)+v1-i2))
let v1 = (ac5.v(o2p)-ac5.v(o2n))/2
let i1 = (ac5.i(vi2n)-ac5.i(vi2p))/2
let v2 = (ac6.v(o2p)-ac6.v(o2n))/2
let i2 = (ac6.i(vi2n)-ac6.i(vi2p))/2
let t_int2 = -1/(1-1/(2*(v1*i2-i1*v2)+v1-i2))
let v1 = (ac7.v(o2p)+ac7.v(o2n))/2
let i1 = -(ac7.i(vi2n)+ac7.i(vi2p))/2
let v2 = (ac8.v(o2p)+ac8.v(o2n))/2
let i2 = -(ac8.i(vi2n)+ac8.i(vi2p))/2
let t_cm2 = -1/(1-1/(2*(v1*i2-i1*v2)+v1-i2))
let v1 = (ac9.v(ho1p)-ac9.v(ho1n))/2
let i1 = (ac9.i(vi1hn)-ac9.i(vi1hp))/2
let v2 = (ac10.v(ho1p)-ac10.v(ho1n))/2
let i2 = (ac10.i(vi1hn)-ac10.i(vi1hp))/2
let t_int1_hold = -1/(1-1/(2*(v1*i2-i1*v2)+v1-i2))
let v1 = (ac11.v(ho1p)+ac11.v(ho1n))/2
let i1 = -(ac11.i(vi1hn)+ac11.i(vi1hp))/2
let v2 = (ac12.v(ho1p)+ac12.v(ho1n))/2
let i2 = -(ac12.i(vi1hn)+ac12.i(vi1hp))/2
let t_cm1_hold = -1/(1-1/(2*(v1*i2-i1*v2)+v1-i2))

let db_int1 = db(t_int1)
let db_int2 = db(t_int2)
let db_cm1 = db(t_cm1)
let db_cm2 = db(t_cm2)
let db_int1_hold = db(t_int1_hold)
let db_cm1_hold = db(t_cm1_hold)
let ph_int1 = 180/pi*cph(t_int1)
let ph_int2 = 180/pi*cph(t_int2)
let ph_cm1 = 180/pi*cph(t_cm1)
let ph_cm2 = 180/pi*cph(t_cm2)
let ph_int1_hold = 180/pi*cph(t_int1_hold)
let ph_cm1_hold = 180/pi*cph(t_cm1_hold)
meas ac fu_int1 when db_int1=0 fall=1
meas ac fu_int2 when db_int2=0 fall=1
meas ac fu_cm1 when db_cm1=0 fall=1
meas ac fu_cm2 when db_cm2=0 fall=1
meas ac fu_int1_hold when db_int1_hold=0 fall=1
meas ac fu_cm1_hold when db_cm1_hold=0 fall=1
meas ac phu_int1 find ph_int1 at=fu_int1
meas ac phu_int2 find ph_int2 at=fu_int2
meas ac phu_cm1 find ph_cm1 at=fu_cm1
meas ac phu_cm2 find ph_cm2 at=fu_cm2
meas ac phu_int1_hold find ph_int1_hold at=fu_int1_hold
meas ac phu_cm1_hold find ph_cm1_hold at=fu_cm1_hold

* FIGURES
let gain_int1_db = db_int1[0]
let gain_int2_db = db_int2[0]
let gain_cm1_db = db_cm1[0]
let gain_cm2_db = db_cm2[0]
let gain_int1_hold_db = db_int1_hold[0]
let gain_cm1_hold_db = db_cm1_hold[0]
let pm_int1_deg = 180+phu_int1
let pm_int2_deg = 180+phu_int2
let pm_cm1_deg = 180+phu_cm1
let pm_cm2_deg = 180+phu_cm2
let pm_int1_hold_deg = 180+phu_int1_hold
let pm_cm1_hold_deg = 180+phu_cm1_hold
let fu_int1_mhz = fu_int1/1e6
let fu_int2_mhz = fu_int2/1e6
let fu_cm1_mhz = fu_cm1/1e6
let fu_cm2_mhz = fu_cm2/1e6
let fu_int1_hold_mhz = fu_int1_hold/1e6
let fu_cm1_hold_mhz = fu_cm1_hold/1e6
let tail_vsd_margin1_mv = op1.tail_vsd_margin1_mv
let tail_vsd_margin2_mv = op1.tail_vsd_margin2_mv
let sum_cm1_v = op1.sum_cm1_v
let sum_cm2_v = op1.sum_cm2_v
let out_cm1_v = op1.out_cm1_v
let out_cm2_v = op1.out_cm2_v
let tail_vsd_margin1_hold_mv = op1.tail_vsd_margin1_hold_mv
let sum_cm1_hold_v = op1.sum_cm1_hold_v
let out_cm1_hold_v = op1.out_cm1_hold_v
let boost_vgs_hold_v = op1.boost_vgs_hold_v
print out_cm1_v out_cm2_v out_cm1_hold_v sum_cm1_v sum_cm2_v sum_cm1_hold_v boost_vgs_hold_v

* A wrong operating point, or a loop whose low-frequency return ratio is not positive, voids the
* run: no margin is printed and the missing vector below stops ngspice with an error.
let sign_ok = real(t_int1[0]) gt 0 and real(t_int2[0]) gt 0 and real(t_cm1[0]) gt 0 and real(t_cm2[0]) gt 0
let sign_hold_ok = real(t_int1_hold[0]) gt 0 and real(t_cm1_hold[0]) gt 0
if op1.op_ok and sign_ok and sign_hold_ok
  print tail_vsd_margin1_mv tail_vsd_margin2_mv tail_vsd_margin1_hold_mv
  print gain_int1_db gain_int2_db gain_cm1_db gain_cm2_db gain_int1_hold_db gain_cm1_hold_db
  print fu_int1_mhz fu_int2_mhz fu_cm1_mhz fu_cm2_mhz fu_int1_hold_mhz fu_cm1_hold_mhz
  print pm_int1_deg pm_int2_deg pm_cm1_deg pm_cm2_deg pm_int1_hold_deg pm_cm1_hold_deg
else
  echo "stability: operating point or loop sign wrong, margins not printed"
  print operating_point_wrong
end
.endc
.end
