* tabis_clkgen and tabis_comp: phase gaps, DAC select margin, strobe and decision times
.param tper=976.5625n tdel=10n
.param vstep=1m vwide=0.8
.include build/seq/tabis_seq.spice
.include spice/tabis_int2.spice

* SUPPLY AND CLOCK
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} {tdel} 1n 1n {tper/2-1n} {tper})
rclk clk_src clk 50

* SEQUENCER
* The synthesised sequencer drives RUN and RSTIN and loads CLKB and GCLK with its flops, as in the
* modulator. PD falls before the first clock edge, so RUN rises after the second and RSTIN falls
* after the fourth gated clock.
vpd pd_src 0 pulse({vdd} 0 2n 1n 1n 1 2)
rpd pd_src pd 50
xseq vdd 0 clkb gclk pd bias_en run rstin validq tabis_seq

* COMPARATOR INPUTS
* The difference changes sign in mid-phase 2 before every odd clock and holds for two clocks.
* Each comparator sees it at its own common mode: VDD/2, 0.4 V, 1.3 V, and a full swing of 0.8 V.
vcm0 cm0 0 {vdd/2}
vcm1 cm1 0 0.4
vcm2 cm2 0 1.3
vdp0 inp0_src cm0 pulse({-vstep/2} {vstep/2} {tdel+0.75*tper} 1n 1n {2*tper-1n} {4*tper})
vdn0 inn0_src cm0 pulse({vstep/2} {-vstep/2} {tdel+0.75*tper} 1n 1n {2*tper-1n} {4*tper})
vdp1 inp1_src cm1 pulse({-vstep/2} {vstep/2} {tdel+0.75*tper} 1n 1n {2*tper-1n} {4*tper})
vdn1 inn1_src cm1 pulse({vstep/2} {-vstep/2} {tdel+0.75*tper} 1n 1n {2*tper-1n} {4*tper})
vdp2 inp2_src cm2 pulse({-vstep/2} {vstep/2} {tdel+0.75*tper} 1n 1n {2*tper-1n} {4*tper})
vdn2 inn2_src cm2 pulse({vstep/2} {-vstep/2} {tdel+0.75*tper} 1n 1n {2*tper-1n} {4*tper})
vdp3 inp3_src cm0 pulse({-vwide/2} {vwide/2} {tdel+0.75*tper} 1n 1n {2*tper-1n} {4*tper})
vdn3 inn3_src cm0 pulse({vwide/2} {-vwide/2} {tdel+0.75*tper} 1n 1n {2*tper-1n} {4*tper})
rinp0 inp0_src inp0 1k
rinn0 inn0_src inn0 1k
rinp1 inp1_src inp1 1k
rinn1 inn1_src inn1 1k
rinp2 inp2_src inp2 1k
rinn2 inn2_src inn2 1k
rinp3 inp3_src inp3 1k
rinn3 inn3_src inn3 1k

* DEVICES UNDER TEST
xclk vdd 0 clk run rstin y yb clkb gclk p1 p1b p1d p1db p2 p2b p2d p2db stb dpp_b dpn dnp_b dnn rst rstb tabis_clkgen
xcmp vdd 0 inp0 inn0 stb p1 rst y yb tabis_comp
xlow vdd 0 inp1 inn1 stb p1 rst ylow yblow tabis_comp
xhigh vdd 0 inp2 inn2 stb p1 rst yhigh ybhigh tabis_comp
xwide vdd 0 inp3 inn3 stb p1 rst ywide ybwide tabis_comp

* LOADS
* Both integrators, with their bias, load every phase, DAC select and reset line as in the
* modulator. Their DAC follows the decisions of xcmp, and the input sits at VCM.
vrefp vrefp_src 0 {vdd/2+0.5}
rrefp vrefp_src vrefp 100
vrefn vrefn_src 0 {vdd/2-0.5}
rrefn vrefn_src vrefn 100
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 100
ibias 0 ibias 10u
ribias ibias 0 10meg
vinp inp_src 0 {vdd/2}
rinp inp_src inp 1k
vinn inn_src 0 {vdd/2}
rinn inn_src inn 1k
xbias vdd 0 ibias bias_en vbp vbpc vbnc vbn tabis_bias
xint1 vdd 0 inp inn vrefp vrefn vcm o1p o1n vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b dpp_b dpn dnp_b dnn rst rstb tabis_int1
xint2 vdd 0 o1p o1n vrefp vrefn vcm o2p o2n vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db dpp_b dpn dnp_b dnn rst rstb tabis_int2
* DOUT gate on Y
xdout y validq 0 0 vdd vdd dout sky130_fd_sc_hd__and2_2
cdout dout 0 20f

.option num_threads=1 method=gear
.control
set num_threads=1
save v(vdd) v(p1) v(p1d) v(p2) v(p2d) v(stb) v(y) v(ylow) v(yhigh) v(ywide) v(dpp_b) v(dpn) v(dnp_b) v(dnn) v(xcmp.q) v(inp0) v(inn0)
tran 1n 15.65u

* LEVELS AND CLOCK TIMES
meas tran vsupply find v(vdd) at=100n
let vhalf = vsupply/2
let vdiff = v(inp0) - v(inn0)
let select = abs(v(dnn) - v(dpn) + v(dnp_b) - v(dpp_b))
let tper = 976.5625e-9
let tdel = 10e-9
* first decision on the clock after the sequencer releases reset
let first = 6
let last = 15

let gapmin = 1
let gapmax = -1
let stbmax = -1
let selmin = 1
let decmax = -1
let resmax = -1
let errmid = 0
let errlow = 0
let errhigh = 0
let errwide = 0
let decisions = 0

let k = first
while k lt last
  let tclk = tdel + k*tper

* PHASE GAPS AND STROBE
  let tq = tclk - 0.2*tper
  meas tran p2dfall when v(p2d)=$&vhalf fall=1 td=$&tq
  meas tran p1rise when v(p1)=$&vhalf rise=1 td=$&tq
  meas tran stbrise when v(stb)=$&vhalf rise=1 td=$&tq
  let th = tclk + 0.2*tper
  meas tran p1dfall when v(p1d)=$&vhalf fall=1 td=$&th
  meas tran p2rise when v(p2)=$&vhalf rise=1 td=$&th
  let gap = p1rise - p2dfall
  if gap lt gapmin
    let gapmin = gap
  end
  if gap gt gapmax
    let gapmax = gap
  end
  let gap = p2rise - p1dfall
  if gap lt gapmin
    let gapmin = gap
  end
  if gap gt gapmax
    let gapmax = gap
  end
  let dstb = stbrise - p2dfall
  if dstb gt stbmax
    let stbmax = dstb
  end

* DECISIONS AT THE END OF PHASE 1 AGAINST THE SIGN HELD AT THE STROBE
  let tend = tclk + 0.45*tper
  meas tran vin find vdiff at=$&tclk
  meas tran ymid find v(y) at=$&tend
  meas tran ylowcm find v(ylow) at=$&tend
  meas tran yhighcm find v(yhigh) at=$&tend
  meas tran ywideswing find v(ywide) at=$&tend
  let want = vin gt 0
  let errmid = errmid + abs((ymid gt vhalf) - want)
  let errlow = errlow + abs((ylowcm gt vhalf) - want)
  let errhigh = errhigh + abs((yhighcm gt vhalf) - want)
  let errwide = errwide + abs((ywideswing gt vhalf) - want)
  let decisions = decisions + 1

* Y must move on odd clocks, when the sign has changed.
  if k % 2 = 1
    meas tran qmove when v(xcmp.q)=$&vhalf cross=1 td=$&tq
    meas tran ymove when v(y)=$&vhalf cross=1 td=$&tq
    let dec = ymove - stbrise
    if dec gt decmax
      let decmax = dec
    end
    let res = qmove - stbrise
    if res gt resmax
      let resmax = res
    end

* DAC SELECT
* The select word is 2 VDD while a side is selected and 0 once P2D has turned every select off.
* The new decision must reach the select gates only after that, or the bottom plates would swap
* while the top plates float.
    let tprev = tclk - 0.7*tper
    meas tran p2drise when v(p2d)=$&vhalf rise=1 td=$&tprev
    let offlevel = 0.2*vhalf
    meas tran seloff when select=$&offlevel fall=1 td=$&p2drise
    let margin = ymove - seloff
    if margin lt selmin
      let selmin = margin
    end
  end
  let k = k + 1
end

* RESET HOLDS Y LOW WHILE THE INPUT SAYS ONE
let treset = tdel + 2.45*tper
meas tran yreset find v(y) at=$&treset
let errmid = errmid + (yreset gt vhalf)

let gap_min_ns = gapmin*1e9
let gap_max_ns = gapmax*1e9
let select_margin_ns = selmin*1e9
let strobe_delay_ns = stbmax*1e9
let decision_ns = decmax*1e9
let resolve_ns = resmax*1e9
let errors_mid_cm = errmid
let errors_low_cm = errlow
let errors_high_cm = errhigh
let errors_wide_swing = errwide
print gap_min_ns gap_max_ns select_margin_ns strobe_delay_ns decision_ns resolve_ns
print errors_mid_cm errors_low_cm errors_high_cm errors_wide_swing decisions
.endc
.end
