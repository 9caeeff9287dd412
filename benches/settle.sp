* TABIS settle: int1 full-scale steps with the opposite feedback, int2 as load
.option num_threads=1 method=gear klu reltol=1e-4 vntol=1e-7
.include spice/tabis_int2.spice

* SUPPLIES AND REFERENCES
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vrefp vrefp_s 0 {vdd/2+0.5}
rrefp vrefp_s vrefp 100
vrefn vrefn_s 0 {vdd/2-0.5}
rrefn vrefn_s vrefn 100
vcm vcm_s 0 {vdd/2}
rcm vcm_s vcm 100
ibias 0 ibias 10u
ribias ibias 0 10meg

* STIMULUS
* Ten clocks: two of reset, four that sample mid and quarter scale after each
* decision, then +2 V and -2 V steps whose phases are stretched to 4 us so the
* settled value can be read in the same run.
vclk clk_s 0 pwl(0.00n 0 100.00n 0 101.00n {vdd} 588.28n {vdd} 589.28n 0 1076.56n 0 
+ 1077.56n {vdd} 1564.84n {vdd} 1565.84n 0 2053.12n 0 2054.12n {vdd} 2541.41n {vdd} 2542.41n 0 
+ 3029.69n 0 3030.69n {vdd} 3517.97n {vdd} 3518.97n 0 4006.25n 0 4007.25n {vdd} 4494.53n {vdd} 
+ 4495.53n 0 4982.81n 0 4983.81n {vdd} 5471.09n {vdd} 5472.09n 0 5959.38n 0 5960.38n {vdd} 
+ 6447.66n {vdd} 6448.66n 0 6935.94n 0 6936.94n {vdd} 7424.22n {vdd} 7425.22n 0 11424.22n 0 
+ 11425.22n {vdd} 15424.22n {vdd} 15425.22n 0 19424.22n 0 19425.22n {vdd} 23424.22n {vdd} 
+ 23425.22n 0 23912.50n 0)
vy y_s 0 pwl(0.00n 0 200.00n 0 201.00n 0 1176.56n 0 1177.56n 0 2153.12n 0 2154.12n {vdd} 
+ 3129.69n {vdd} 3130.69n 0 4106.25n 0 4107.25n {vdd} 5082.81n {vdd} 5083.81n 0 6059.38n 0 
+ 6060.38n {vdd} 7035.94n {vdd} 7036.94n 0 11524.22n 0 11525.22n {vdd} 19524.22n {vdd} 
+ 19525.22n 0)
vrst rst_s 0 pwl(0.00n {vdd} 150.00n {vdd} 151.00n {vdd} 1126.56n {vdd} 1127.56n {vdd} 
+ 2103.12n {vdd} 2104.12n 0 3079.69n 0 3080.69n 0 4056.25n 0 4057.25n 0 5032.81n 0 5033.81n 0 
+ 6009.38n 0 6010.38n 0 6985.94n 0 6986.94n 0 11474.22n 0 11475.22n 0 19474.22n 0 19475.22n 0)
vinp inp_s 0 pwl(0.00n {vdd/2} 688.28n {vdd/2} 689.28n {vdd/2} 1664.84n {vdd/2} 
+ 1665.84n {vdd/2} 2641.41n {vdd/2} 2642.41n {vdd/2} 3617.97n {vdd/2} 3618.97n {vdd/2} 
+ 4594.53n {vdd/2} 4595.53n {vdd/2+0.125} 5571.09n {vdd/2+0.125} 5572.09n {vdd/2+0.125} 
+ 6547.66n {vdd/2+0.125} 6548.66n {vdd/2+0.5} 7524.22n {vdd/2+0.5} 7525.22n {vdd/2-0.5} 
+ 15524.22n {vdd/2-0.5} 15525.22n {vdd/2} 23524.22n {vdd/2} 23525.22n {vdd/2})
vinn inn_s 0 pwl(0.00n {vdd/2} 688.28n {vdd/2} 689.28n {vdd/2} 1664.84n {vdd/2} 
+ 1665.84n {vdd/2} 2641.41n {vdd/2} 2642.41n {vdd/2} 3617.97n {vdd/2} 3618.97n {vdd/2} 
+ 4594.53n {vdd/2} 4595.53n {vdd/2-0.125} 5571.09n {vdd/2-0.125} 5572.09n {vdd/2-0.125} 
+ 6547.66n {vdd/2-0.125} 6548.66n {vdd/2-0.5} 7524.22n {vdd/2-0.5} 7525.22n {vdd/2+0.5} 
+ 15524.22n {vdd/2+0.5} 15525.22n {vdd/2} 23524.22n {vdd/2} 23525.22n {vdd/2})
rclk clk_s clk 50
ry y_s y 50
rrst rst_s rstin 50
rinp inp_s inp 1k
rinn inn_s inn 1k
vrun run_s 0 {vdd}
rrun run_s run 50
xyb y vss vss vdd vdd yb sky130_fd_sc_hd__inv_1
vss vss 0 0

* DEVICE UNDER TEST
xbias vdd vss ibias run vbp vbpc vbnc vbn tabis_bias
xclk vdd vss clk run rstin y yb clkb gclk p1 p1b p1d p1db p2 p2b p2d p2db stb
+ dpp_b dpn dnp_b dnn rst rstb tabis_clkgen
xint1 vdd vss inp inn vrefp vrefn vcm o1p o1n vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b dpp_b dpn dnp_b dnn rst rstb tabis_int1
xint2 vdd vss o1p o1n vrefp vrefn vcm o2p o2n vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db dpp_b dpn dnp_b dnn rst rstb tabis_int2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk p1d o1p o1n inp inn vrefp vrefn xint1.b1p xint1.b1n
* bootstrap terminals, every accepted time point (int1's are nets of its flat extraction)
save vdd_s vdd p1db xint2.b2p xint2.b2n
+ xint1.xsw_boostp xint1.xsw_ctopp xint1.xsw_cbotp xint1.xsw_pgatep xint1.xsw_gfootp xint1.xsw_pullp
+ xint1.xsw_boostn xint1.xsw_ctopn xint1.xsw_cbotn xint1.xsw_pgaten xint1.xsw_gfootn xint1.xsw_pulln
+ xint2.xsw.boostp xint2.xsw.ctopp xint2.xsw.cbotp xint2.xsw.pgatep xint2.xsw.gfootp xint2.xsw.pullp
+ xint2.xsw.boostn xint2.xsw.ctopn xint2.xsw.cbotn xint2.xsw.pgaten xint2.xsw.gfootn xint2.xsw.pulln
tran 1n 24.01u 0 5n
rusage trantime
wrdata settle.txt v(clk) v(p1d) v(o1p) v(o1n) v(inp) v(inn) v(vrefp) v(vrefn)
+ v(xint1.b1p) v(xint1.b1n) v(vdd_s) v(vdd) v(p1db) v(xint2.b2p) v(xint2.b2n)
+ v(xint1.xsw_boostp) v(xint1.xsw_ctopp) v(xint1.xsw_cbotp) v(xint1.xsw_pgatep) v(xint1.xsw_gfootp) v(xint1.xsw_pullp)
+ v(xint1.xsw_boostn) v(xint1.xsw_ctopn) v(xint1.xsw_cbotn) v(xint1.xsw_pgaten) v(xint1.xsw_gfootn) v(xint1.xsw_pulln)
+ v(xint2.xsw.boostp) v(xint2.xsw.ctopp) v(xint2.xsw.cbotp) v(xint2.xsw.pgatep) v(xint2.xsw.gfootp) v(xint2.xsw.pullp)
+ v(xint2.xsw.boostn) v(xint2.xsw.ctopn) v(xint2.xsw.cbotn) v(xint2.xsw.pgaten) v(xint2.xsw.gfootn) v(xint2.xsw.pulln)
.endc
.end
