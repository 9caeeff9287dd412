v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=CLK}
C {ipin.sym} -900 -500 0 0 {name=p4 lab=RUN}
C {ipin.sym} -900 -480 0 0 {name=p5 lab=RSTIN}
C {ipin.sym} -900 -460 0 0 {name=p6 lab=Y}
C {ipin.sym} -900 -440 0 0 {name=p7 lab=YB}
C {opin.sym} -900 -420 0 0 {name=p8 lab=CLKB}
C {opin.sym} -900 -400 0 0 {name=p9 lab=GCLK}
C {opin.sym} -900 -380 0 0 {name=p10 lab=P1}
C {opin.sym} -900 -360 0 0 {name=p11 lab=P1B}
C {opin.sym} -900 -340 0 0 {name=p12 lab=P1D}
C {opin.sym} -900 -320 0 0 {name=p13 lab=P1DB}
C {opin.sym} -900 -300 0 0 {name=p14 lab=P2}
C {opin.sym} -900 -280 0 0 {name=p15 lab=P2B}
C {opin.sym} -900 -260 0 0 {name=p16 lab=P2D}
C {opin.sym} -900 -240 0 0 {name=p17 lab=P2DB}
C {opin.sym} -900 -220 0 0 {name=p18 lab=STB}
C {opin.sym} -900 -200 0 0 {name=p19 lab=DPP_B}
C {opin.sym} -900 -180 0 0 {name=p20 lab=DPN}
C {opin.sym} -900 -160 0 0 {name=p21 lab=DNP_B}
C {opin.sym} -900 -140 0 0 {name=p22 lab=DNN}
C {opin.sym} -900 -120 0 0 {name=p23 lab=RST}
C {opin.sym} -900 -100 0 0 {name=p24 lab=RSTB}
T {CLOCK INPUT AND GATE} -700 -600 0 0 0.3 0.3 {}
C {sky130_stdcells/clkbuf_1.sym} -600 -500 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -640 -500 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -560 -500 0 1 {name=l26 sig_type=std_logic lab=CLKB}
C {sky130_stdcells/dlclkp_1.sym} -360 -500 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -450 -510 0 0 {name=l27 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -450 -490 0 0 {name=l28 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -270 -510 0 1 {name=l29 sig_type=std_logic lab=GCLK}
T {closed until RUN, GCLK rests low} -450 -460 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -100 -510 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 -510 0 0 {name=l30 sig_type=std_logic lab=GCLK}
C {lab_pin.sym} -60 -510 0 1 {name=l31 sig_type=std_logic lab=GCLKN}
C {capa.sym} -500 -400 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -500 -430 0 0 {name=l32 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -500 -370 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {est. wire} -485 -410 0 0 0.2 0.2 {}
C {capa.sym} -220 -400 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -220 -430 0 0 {name=l34 sig_type=std_logic lab=GCLK}
C {lab_pin.sym} -220 -370 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {est. wire} -205 -410 0 0 0.2 0.2 {}
T {PHASE 1} -700 -350 0 0 0.3 0.3 {}
C {sky130_stdcells/nand3_1.sym} -600 -250 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -660 -290 0 0 {name=l36 sig_type=std_logic lab=GCLK}
C {lab_pin.sym} -660 -250 0 0 {name=l37 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -660 -210 0 0 {name=l38 sig_type=std_logic lab=E1}
C {lab_pin.sym} -540 -250 0 1 {name=l39 sig_type=std_logic lab=N1}
C {sky130_stdcells/inv_2.sym} -420 -250 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 -250 0 0 {name=l40 sig_type=std_logic lab=N1}
C {lab_pin.sym} -380 -250 0 1 {name=l41 sig_type=std_logic lab=P1}
C {sky130_stdcells/inv_2.sym} -280 -170 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -320 -170 0 0 {name=l42 sig_type=std_logic lab=P1}
C {lab_pin.sym} -240 -170 0 1 {name=l43 sig_type=std_logic lab=P1B}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -220 0 0 {name=R11 L=53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -250 0 0 {name=l44 sig_type=std_logic lab=P1}
C {lab_pin.sym} -200 -190 0 0 {name=l45 sig_type=std_logic lab=D1}
C {lab_pin.sym} -220 -220 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -120 0 0 {name=C11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -120 -150 0 0 {name=l47 sig_type=std_logic lab=D1}
C {lab_pin.sym} -120 -90 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {P1D lags P1 by about 3.5 ns at tt for bottom-plate sampling} -240 -320 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -20 -190 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -190 0 0 {name=l49 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 -190 0 1 {name=l50 sig_type=std_logic lab=D1B}
C {sky130_stdcells/inv_2.sym} 120 -190 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 80 -190 0 0 {name=l51 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 160 -190 0 1 {name=l52 sig_type=std_logic lab=P1D}
C {sky130_stdcells/inv_2.sym} 260 -110 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 -110 0 0 {name=l53 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 300 -110 0 1 {name=l54 sig_type=std_logic lab=P1DB}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 -160 0 0 {name=R12 L=86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 -190 0 0 {name=l55 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 380 -130 0 0 {name=l56 sig_type=std_logic lab=E2}
C {lab_pin.sym} 360 -160 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -60 0 0 {name=C12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -90 0 0 {name=l58 sig_type=std_logic lab=E2}
C {lab_pin.sym} 460 -30 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {RC of about 4 ns sets most of the gap: poly R and MIM C move less with corner than gate delays. res_high_po, since res_xhigh_po loses its tempco in ngspice} 340 -10 0 0 0.2 0.2 {}
T {P1 waits for E1, P2DB delayed; RUN ends a GCLK pulse the gate lets finish} -680 -300 0 0 0.2 0.2 {}
T {PHASE 2} -700 0 0 0 0.3 0.3 {}
C {sky130_stdcells/nand3_1.sym} -600 100 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -660 60 0 0 {name=l60 sig_type=std_logic lab=GCLKN}
C {lab_pin.sym} -660 100 0 0 {name=l61 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -660 140 0 0 {name=l62 sig_type=std_logic lab=E2}
C {lab_pin.sym} -540 100 0 1 {name=l63 sig_type=std_logic lab=N2}
C {sky130_stdcells/inv_2.sym} -420 100 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 100 0 0 {name=l64 sig_type=std_logic lab=N2}
C {lab_pin.sym} -380 100 0 1 {name=l65 sig_type=std_logic lab=P2}
C {sky130_stdcells/inv_2.sym} -280 180 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -320 180 0 0 {name=l66 sig_type=std_logic lab=P2}
C {lab_pin.sym} -240 180 0 1 {name=l67 sig_type=std_logic lab=P2B}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 130 0 0 {name=R21 L=53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 100 0 0 {name=l68 sig_type=std_logic lab=P2}
C {lab_pin.sym} -200 160 0 0 {name=l69 sig_type=std_logic lab=D2}
C {lab_pin.sym} -220 130 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 230 0 0 {name=C21 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -120 200 0 0 {name=l71 sig_type=std_logic lab=D2}
C {lab_pin.sym} -120 260 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {P2D lags P2 by about 3.5 ns at tt for bottom-plate sampling} -240 30 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -20 160 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 160 0 0 {name=l73 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 160 0 1 {name=l74 sig_type=std_logic lab=D2B}
C {sky130_stdcells/inv_2.sym} 120 160 0 0 {name=x24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 80 160 0 0 {name=l75 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 160 160 0 1 {name=l76 sig_type=std_logic lab=P2D}
C {sky130_stdcells/inv_2.sym} 260 240 0 0 {name=x25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 240 0 0 {name=l77 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 300 240 0 1 {name=l78 sig_type=std_logic lab=P2DB}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 190 0 0 {name=R22 L=86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 160 0 0 {name=l79 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 380 220 0 0 {name=l80 sig_type=std_logic lab=E1}
C {lab_pin.sym} 360 190 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 290 0 0 {name=C22 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 260 0 0 {name=l82 sig_type=std_logic lab=E1}
C {lab_pin.sym} 460 320 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {RC of about 4 ns sets most of the gap: poly R and MIM C move less with corner than gate delays. res_high_po, since res_xhigh_po loses its tempco in ngspice} 340 340 0 0 0.2 0.2 {}
T {RUN holds P2 low, since a closed gate leaves GCLK low} -680 50 0 0 0.2 0.2 {}
T {STROBE AND DAC SELECT} -700 420 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} -600 500 0 0 {name=x40 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -660 480 0 0 {name=l84 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} -660 520 0 0 {name=l85 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -540 500 0 1 {name=l86 sig_type=std_logic lab=STB}
T {evaluate once P2D has fallen} -660 540 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} -380 500 0 0 {name=x41 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 480 0 0 {name=l87 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} -440 520 0 0 {name=l88 sig_type=std_logic lab=YB}
C {lab_pin.sym} -320 500 0 1 {name=l89 sig_type=std_logic lab=DPP_B}
C {sky130_stdcells/nor2_1.sym} -220 500 0 0 {name=x42 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -280 480 0 0 {name=l90 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} -280 520 0 0 {name=l91 sig_type=std_logic lab=Y}
C {lab_pin.sym} -160 500 0 1 {name=l92 sig_type=std_logic lab=DPN}
C {sky130_stdcells/or2_1.sym} -60 500 0 0 {name=x43 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -120 480 0 0 {name=l93 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} -120 520 0 0 {name=l94 sig_type=std_logic lab=Y}
C {lab_pin.sym} 0 500 0 1 {name=l95 sig_type=std_logic lab=DNP_B}
C {sky130_stdcells/nor2_1.sym} 100 500 0 0 {name=x44 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 480 0 0 {name=l96 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 40 520 0 0 {name=l97 sig_type=std_logic lab=YB}
C {lab_pin.sym} 160 500 0 1 {name=l98 sig_type=std_logic lab=DNN}
T {NAND(P2D, Y) and AND(P2D, YB) built from P2DB, which lags P2D by one loaded inverter,} -400 560 0 0 0.2 0.2 {}
T {so no select moves before P2D has fallen} -400 580 0 0 0.2 0.2 {}
T {RESET} -700 640 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} -600 700 0 0 {name=x50 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -640 700 0 0 {name=l99 sig_type=std_logic lab=RSTIN}
C {lab_pin.sym} -560 700 0 1 {name=l100 sig_type=std_logic lab=RST}
C {sky130_stdcells/inv_2.sym} -440 700 0 0 {name=x51 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -480 700 0 0 {name=l101 sig_type=std_logic lab=RSTIN}
C {lab_pin.sym} -400 700 0 1 {name=l102 sig_type=std_logic lab=RSTB}
