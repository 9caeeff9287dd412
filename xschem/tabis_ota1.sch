v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -1100 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1100 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1100 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -1100 -540 0 0 {name=p4 lab=INN}
C {opin.sym} -1100 -520 0 0 {name=p5 lab=OUTP}
C {opin.sym} -1100 -500 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -1100 -480 0 0 {name=p7 lab=CMC}
C {ipin.sym} -1100 -460 0 0 {name=p8 lab=VBP}
C {ipin.sym} -1100 -440 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -1100 -420 0 0 {name=p10 lab=VBNC}
C {ipin.sym} -1100 -400 0 0 {name=p11 lab=VBN}
T {FOLDED-CASCODE OTA} -1000 -700 0 0 0.3 0.3 {}
T {Tail 24 uA. Each folding branch takes 15 uA from the loads and sinks 27 uA, 3 uA of it under CMC.} -1000 -640 0 0 0.2 0.2 {}
T {Every pfet on VBP is L=4 at one density, 2.2 times the width per current of the bias cell's L=2 mirrors. Mixed lengths would move the branch balance, and so the output CM, with corner.} -1000 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MT L=4 W=316.8 nf=12 mult=1 ad=45.936 as=53.592 pd=320.28 ps=373.66 nrd=0.0009 nrs=0.0009 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -530 1220 -560 {lab=VDD}
C {lab_pin.sym} 1220 -560 0 1 {name=l1 lab=VDD}
N 1220 -470 1220 -440 {lab=TAIL}
C {lab_pin.sym} 1220 -440 0 1 {name=l2 lab=TAIL}
N 1180 -500 1140 -500 {lab=VBP}
C {lab_pin.sym} 1140 -500 0 0 {name=l3 lab=VBP}
N 1220 -500 1260 -500 {lab=VDD}
C {lab_pin.sym} 1260 -500 0 1 {name=l4 lab=VDD}
T {tail 24 uA, L=4 density} 1330 -515 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=MIP L=2.5 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 920 -280 920 -310 {lab=TAIL}
C {lab_pin.sym} 920 -310 0 1 {name=l5 lab=TAIL}
N 920 -220 920 -190 {lab=FN}
C {lab_pin.sym} 920 -190 0 1 {name=l6 lab=FN}
N 880 -250 840 -250 {lab=INP}
C {lab_pin.sym} 840 -250 0 0 {name=l7 lab=INP}
N 920 -250 960 -250 {lab=TAIL}
C {lab_pin.sym} 960 -250 0 1 {name=l8 lab=TAIL}
T {lvt pair, 500 um2 each, most of the offset. Bulk on the source for headroom. Its gate adds to the summing node, so a larger pair lowers the feedback factor and slows phase 2, as L=3 does} 1030 -265 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=MIN L=2.5 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1520 -280 1520 -310 {lab=TAIL}
C {lab_pin.sym} 1520 -310 0 1 {name=l9 lab=TAIL}
N 1520 -220 1520 -190 {lab=FP}
C {lab_pin.sym} 1520 -190 0 1 {name=l10 lab=FP}
N 1480 -250 1440 -250 {lab=INN}
C {lab_pin.sym} 1440 -250 0 0 {name=l11 lab=INN}
N 1520 -250 1560 -250 {lab=TAIL}
C {lab_pin.sym} 1560 -250 0 1 {name=l12 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MLP L=4 W=198 nf=6 mult=1 ad=28.71 as=38.28 pd=199.74 ps=266.32 nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -530 20 -560 {lab=VDD}
C {lab_pin.sym} 20 -560 0 1 {name=l13 lab=VDD}
N 20 -470 20 -440 {lab=GP}
C {lab_pin.sym} 20 -440 0 1 {name=l14 lab=GP}
N -20 -500 -60 -500 {lab=VBP}
C {lab_pin.sym} -60 -500 0 0 {name=l15 lab=VBP}
N 20 -500 60 -500 {lab=VDD}
C {lab_pin.sym} 60 -500 0 1 {name=l16 lab=VDD}
T {load 15 uA, L=4 for matching. Wide, since 0.41 V must hold two saturated devices} 130 -515 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MCPP L=1 W=56 nf=7 mult=1 ad=9.28 as=9.28 pd=66.32 ps=66.32 nrd=0.0052 nrs=0.0052 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -330 20 -360 {lab=GP}
C {lab_pin.sym} 20 -360 0 1 {name=l17 lab=GP}
N 20 -270 20 -240 {lab=OUTP}
C {lab_pin.sym} 20 -240 0 1 {name=l18 lab=OUTP}
N -20 -300 -60 -300 {lab=VBPC}
C {lab_pin.sym} -60 -300 0 0 {name=l19 lab=VBPC}
N 20 -300 60 -300 {lab=VDD}
C {lab_pin.sym} 60 -300 0 1 {name=l20 lab=VDD}
T {pfet cascode} 130 -315 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCNP L=1 W=36 nf=4 mult=1 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -60 {lab=OUTP}
C {lab_pin.sym} 20 -60 0 1 {name=l21 lab=OUTP}
N 20 30 20 60 {lab=FP}
C {lab_pin.sym} 20 60 0 1 {name=l22 lab=FP}
N -20 0 -60 0 {lab=VBNC1}
C {lab_pin.sym} -60 0 0 0 {name=l23 lab=VBNC1}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l24 lab=VSS}
T {nfet cascode. The 27 uA sinks stay above the tail current, so it stays on while slewing} 130 -15 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=MSP L=12 W=66 nf=6 mult=1 ad=9.57 as=12.76 pd=67.74 ps=90.32 nrd=0.0044 nrs=0.0044 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 220 -180 190 {lab=FP}
C {lab_pin.sym} -180 190 0 1 {name=l25 lab=FP}
N -180 280 -180 310 {lab=VSS}
C {lab_pin.sym} -180 310 0 1 {name=l26 lab=VSS}
N -220 250 -260 250 {lab=VBN1}
C {lab_pin.sym} -260 250 0 0 {name=l27 lab=VBN1}
N -180 250 -140 250 {lab=VSS}
C {lab_pin.sym} -140 250 0 1 {name=l28 lab=VSS}
T {sink 24 uA. Long and in strong inversion, so its gm is near the pair's and its flicker is low} -70 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MSCP L=2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 370 220 340 {lab=FP}
C {lab_pin.sym} 220 340 0 1 {name=l29 lab=FP}
N 220 430 220 460 {lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l30 lab=VSS}
N 180 400 140 400 {lab=CMC}
C {lab_pin.sym} 140 400 0 0 {name=l31 lab=CMC}
N 220 400 260 400 {lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=l32 lab=VSS}
T {CMC part, 3 uA at VBN density. Small, so the CMFB drives little gate; at L=4 its gate halved the CM loop bandwidth} 330 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=MLN L=4 W=198 nf=6 mult=1 ad=28.71 as=38.28 pd=199.74 ps=266.32 nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2420 -530 2420 -560 {lab=VDD}
C {lab_pin.sym} 2420 -560 0 1 {name=l33 lab=VDD}
N 2420 -470 2420 -440 {lab=GN}
C {lab_pin.sym} 2420 -440 0 1 {name=l34 lab=GN}
N 2380 -500 2340 -500 {lab=VBP}
C {lab_pin.sym} 2340 -500 0 0 {name=l35 lab=VBP}
N 2420 -500 2460 -500 {lab=VDD}
C {lab_pin.sym} 2460 -500 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MCPN L=1 W=56 nf=7 mult=1 ad=9.28 as=9.28 pd=66.32 ps=66.32 nrd=0.0052 nrs=0.0052 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2420 -330 2420 -360 {lab=GN}
C {lab_pin.sym} 2420 -360 0 1 {name=l37 lab=GN}
N 2420 -270 2420 -240 {lab=OUTN}
C {lab_pin.sym} 2420 -240 0 1 {name=l38 lab=OUTN}
N 2380 -300 2340 -300 {lab=VBPC}
C {lab_pin.sym} 2340 -300 0 0 {name=l39 lab=VBPC}
N 2420 -300 2460 -300 {lab=VDD}
C {lab_pin.sym} 2460 -300 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MCNN L=1 W=36 nf=4 mult=1 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 -30 2420 -60 {lab=OUTN}
C {lab_pin.sym} 2420 -60 0 1 {name=l41 lab=OUTN}
N 2420 30 2420 60 {lab=FN}
C {lab_pin.sym} 2420 60 0 1 {name=l42 lab=FN}
N 2380 0 2340 0 {lab=VBNC1}
C {lab_pin.sym} 2340 0 0 0 {name=l43 lab=VBNC1}
N 2420 0 2460 0 {lab=VSS}
C {lab_pin.sym} 2460 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=MSN L=12 W=66 nf=6 mult=1 ad=9.57 as=12.76 pd=67.74 ps=90.32 nrd=0.0044 nrs=0.0044 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 220 2220 190 {lab=FN}
C {lab_pin.sym} 2220 190 0 1 {name=l45 lab=FN}
N 2220 280 2220 310 {lab=VSS}
C {lab_pin.sym} 2220 310 0 1 {name=l46 lab=VSS}
N 2180 250 2140 250 {lab=VBN1}
C {lab_pin.sym} 2140 250 0 0 {name=l47 lab=VBN1}
N 2220 250 2260 250 {lab=VSS}
C {lab_pin.sym} 2260 250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MSCN L=2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 370 2620 340 {lab=FN}
C {lab_pin.sym} 2620 340 0 1 {name=l49 lab=FN}
N 2620 430 2620 460 {lab=VSS}
C {lab_pin.sym} 2620 460 0 1 {name=l50 lab=VSS}
N 2580 400 2540 400 {lab=CMC}
C {lab_pin.sym} 2540 400 0 0 {name=l51 lab=CMC}
N 2620 400 2660 400 {lab=VSS}
C {lab_pin.sym} 2660 400 0 1 {name=l52 lab=VSS}
T {LOCAL BIAS} 3200 -700 0 0 0.22 0.22 {}
T {VBNC is left unconnected. The sinks need more drain voltage than the shared VBNC gives them, so the cascodes take VBNC1 from MDC.} 3200 -660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -500 0 0 {name=MRS L=4 W=52.8 nf=2 mult=1 ad=7.656 as=15.312 pd=53.38 ps=106.76 nrd=0.0055 nrs=0.0055 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3320 -530 3320 -560 {lab=VDD}
C {lab_pin.sym} 3320 -560 0 1 {name=l53 lab=VDD}
N 3320 -470 3320 -440 {lab=VBN1}
C {lab_pin.sym} 3320 -440 0 1 {name=l54 lab=VBN1}
N 3280 -500 3240 -500 {lab=VBP}
C {lab_pin.sym} 3240 -500 0 0 {name=l55 lab=VBP}
N 3320 -500 3360 -500 {lab=VDD}
C {lab_pin.sym} 3360 -500 0 1 {name=l56 lab=VDD}
T {4 uA, L=4 density} 3430 -515 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 0 {name=MDS L=12 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 nrd=0.0264 nrs=0.0264 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3320 -230 3320 -260 {lab=VBN1}
C {lab_pin.sym} 3320 -260 0 1 {name=l57 lab=VBN1}
N 3320 -170 3320 -140 {lab=VSS}
C {lab_pin.sym} 3320 -140 0 1 {name=l58 lab=VSS}
N 3280 -200 3240 -200 {lab=VBN1}
C {lab_pin.sym} 3240 -200 0 0 {name=l59 lab=VBN1}
N 3320 -200 3360 -200 {lab=VSS}
C {lab_pin.sym} 3360 -200 0 1 {name=l60 lab=VSS}
T {sink diode, one sixth of a sink} 3430 -215 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -500 0 0 {name=MRC L=2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 -530 3920 -560 {lab=VDD}
C {lab_pin.sym} 3920 -560 0 1 {name=l61 lab=VDD}
N 3920 -470 3920 -440 {lab=VBNC1}
C {lab_pin.sym} 3920 -440 0 1 {name=l62 lab=VBNC1}
N 3880 -500 3840 -500 {lab=VBP}
C {lab_pin.sym} 3840 -500 0 0 {name=l63 lab=VBP}
N 3920 -500 3960 -500 {lab=VDD}
C {lab_pin.sym} 3960 -500 0 1 {name=l64 lab=VDD}
T {2 uA} 4030 -515 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -200 0 0 {name=MDC L=8 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3920 -230 3920 -260 {lab=VBNC1}
C {lab_pin.sym} 3920 -260 0 1 {name=l65 lab=VBNC1}
N 3920 -170 3920 -140 {lab=VSS}
C {lab_pin.sym} 3920 -140 0 1 {name=l66 lab=VSS}
N 3880 -200 3840 -200 {lab=VBNC1}
C {lab_pin.sym} 3840 -200 0 0 {name=l67 lab=VBNC1}
N 3920 -200 3960 -200 {lab=VSS}
C {lab_pin.sym} 3960 -200 0 1 {name=l68 lab=VSS}
T {VBNC1 diode, 0.21-0.29 V on the sinks} 4030 -215 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1100 0 0 {name=CL model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 800 1130 0 0 {name=l70 lab=OUTN}
T {0.59 pF} 830 1090 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=CLP model=cap_mim_m3_1 W=24.3 L=24.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l71 lab=OUTP}
C {lab_pin.sym} 800 730 0 0 {name=l72 lab=VSS}
T {1.2 pF a side. The loads set the phase-2 bandwidth near 4 MHz, which limits the sampled noise. Half of it goes to ground, which keeps the CM kick at each clock edge small} 830 690 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CLN model=cap_mim_m3_1 W=24.3 L=24.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l73 lab=OUTN}
C {lab_pin.sym} 800 930 0 0 {name=l74 lab=VSS}
C {capa.sym} 600 300 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 270 0 0 {name=l75 lab=FP}
C {lab_pin.sym} 600 330 0 0 {name=l76 lab=VSS}
T {est. wire} 615 335 0 0 0.15 0.15 {}
C {capa.sym} 1800 300 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 270 0 0 {name=l77 lab=FN}
C {lab_pin.sym} 1800 330 0 0 {name=l78 lab=VSS}
T {est. wire} 1815 335 0 0 0.15 0.15 {}
C {capa.sym} 1200 -380 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -410 0 0 {name=l79 lab=TAIL}
C {lab_pin.sym} 1200 -350 0 0 {name=l80 lab=VSS}
T {est. wire} 1215 -345 0 0 0.15 0.15 {}
