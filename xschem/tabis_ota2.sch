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
T {Tail 10 uA. Each folding branch takes 6 uA from the loads and sinks 11 uA.} -1000 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MT L=2 W=60 nf=8 mult=1 ad=8.7 as=10.875 pd=62.32 ps=77.9 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -530 1220 -560 {lab=VDD}
C {lab_pin.sym} 1220 -560 0 1 {name=l1 lab=VDD}
N 1220 -470 1220 -440 {lab=TAIL}
C {lab_pin.sym} 1220 -440 0 1 {name=l2 lab=TAIL}
N 1180 -500 1140 -500 {lab=VBP}
C {lab_pin.sym} 1140 -500 0 0 {name=l3 lab=VBP}
N 1220 -500 1260 -500 {lab=VDD}
C {lab_pin.sym} 1260 -500 0 1 {name=l4 lab=VDD}
T {tail 10 uA, 0.44 V spare at ss_cold} 1330 -515 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=MIP L=2 W=42.5 nf=5 mult=1 ad=7.395 as=7.395 pd=52.74 ps=52.74 nrd=0.0068 nrs=0.0068 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 920 -280 920 -310 {lab=TAIL}
C {lab_pin.sym} 920 -310 0 1 {name=l5 lab=TAIL}
N 920 -220 920 -190 {lab=FN}
C {lab_pin.sym} 920 -190 0 1 {name=l6 lab=FN}
N 880 -250 840 -250 {lab=INP}
C {lab_pin.sym} 840 -250 0 0 {name=l7 lab=INP}
N 920 -250 960 -250 {lab=TAIL}
C {lab_pin.sym} 960 -250 0 1 {name=l8 lab=TAIL}
T {lvt pair, 85 um2 each as in OTA1, for the
lvt mismatch. Bulk on the source for headroom} 1030 -265 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=MIN L=2 W=42.5 nf=5 mult=1 ad=7.395 as=7.395 pd=52.74 ps=52.74 nrd=0.0068 nrs=0.0068 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1520 -280 1520 -310 {lab=TAIL}
C {lab_pin.sym} 1520 -310 0 1 {name=l9 lab=TAIL}
N 1520 -220 1520 -190 {lab=FP}
C {lab_pin.sym} 1520 -190 0 1 {name=l10 lab=FP}
N 1480 -250 1440 -250 {lab=INN}
C {lab_pin.sym} 1440 -250 0 0 {name=l11 lab=INN}
N 1520 -250 1560 -250 {lab=TAIL}
C {lab_pin.sym} 1560 -250 0 1 {name=l12 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MLP L=2 W=36 nf=5 mult=1 ad=6.264 as=6.264 pd=44.94 ps=44.94 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -530 20 -560 {lab=VDD}
C {lab_pin.sym} 20 -560 0 1 {name=l13 lab=VDD}
N 20 -470 20 -440 {lab=GP}
C {lab_pin.sym} 20 -440 0 1 {name=l14 lab=GP}
N -20 -500 -60 -500 {lab=VBP}
C {lab_pin.sym} -60 -500 0 0 {name=l15 lab=VBP}
N 20 -500 60 -500 {lab=VDD}
C {lab_pin.sym} 60 -500 0 1 {name=l16 lab=VDD}
T {load 6 uA. Wide, since 0.41 V must hold two
saturated devices} 130 -515 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MCPP L=1 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -330 20 -360 {lab=GP}
C {lab_pin.sym} 20 -360 0 1 {name=l17 lab=GP}
N 20 -270 20 -240 {lab=OUTP}
C {lab_pin.sym} 20 -240 0 1 {name=l18 lab=OUTP}
N -20 -300 -60 -300 {lab=VBPC}
C {lab_pin.sym} -60 -300 0 0 {name=l19 lab=VBPC}
N 20 -300 60 -300 {lab=VDD}
C {lab_pin.sym} 60 -300 0 1 {name=l20 lab=VDD}
T {pfet cascode} 130 -315 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCNP L=1 W=14.75 nf=2 mult=1 ad=2.1387 as=4.2775 pd=15.33 ps=30.66 nrd=0.0197 nrs=0.0197 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -60 {lab=OUTP}
C {lab_pin.sym} 20 -60 0 1 {name=l21 lab=OUTP}
N 20 30 20 60 {lab=FP}
C {lab_pin.sym} 20 60 0 1 {name=l22 lab=FP}
N -20 0 -60 0 {lab=VBNC}
C {lab_pin.sym} -60 0 0 0 {name=l23 lab=VBNC}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l24 lab=VSS}
T {nfet cascode. The 11 uA sinks stay above the
tail current, so it stays on while slewing} 130 -15 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=MSP L=2 W=22 nf=3 mult=1 ad=4.2533 as=4.2533 pd=30.4933 ps=30.4933 nrd=0.0132 nrs=0.0132 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 220 -180 190 {lab=FP}
C {lab_pin.sym} -180 190 0 1 {name=l25 lab=FP}
N -180 280 -180 310 {lab=VSS}
C {lab_pin.sym} -180 310 0 1 {name=l26 lab=VSS}
N -220 250 -260 250 {lab=VBN}
C {lab_pin.sym} -260 250 0 0 {name=l27 lab=VBN}
N -180 250 -140 250 {lab=VSS}
C {lab_pin.sym} -140 250 0 1 {name=l28 lab=VSS}
T {sink 5.5 uA} -70 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MSCP L=2 W=22 nf=3 mult=1 ad=4.2533 as=4.2533 pd=30.4933 ps=30.4933 nrd=0.0132 nrs=0.0132 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 220 220 190 {lab=FP}
C {lab_pin.sym} 220 190 0 1 {name=l29 lab=FP}
N 220 280 220 310 {lab=VSS}
C {lab_pin.sym} 220 310 0 1 {name=l30 lab=VSS}
N 180 250 140 250 {lab=CMC}
C {lab_pin.sym} 140 250 0 0 {name=l31 lab=CMC}
N 220 250 260 250 {lab=VSS}
C {lab_pin.sym} 260 250 0 1 {name=l32 lab=VSS}
T {CMC half. CMC above VBN pulls both outputs
down} 330 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=MLN L=2 W=36 nf=5 mult=1 ad=6.264 as=6.264 pd=44.94 ps=44.94 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2420 -530 2420 -560 {lab=VDD}
C {lab_pin.sym} 2420 -560 0 1 {name=l33 lab=VDD}
N 2420 -470 2420 -440 {lab=GN}
C {lab_pin.sym} 2420 -440 0 1 {name=l34 lab=GN}
N 2380 -500 2340 -500 {lab=VBP}
C {lab_pin.sym} 2340 -500 0 0 {name=l35 lab=VBP}
N 2420 -500 2460 -500 {lab=VDD}
C {lab_pin.sym} 2460 -500 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MCPN L=1 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2420 -330 2420 -360 {lab=GN}
C {lab_pin.sym} 2420 -360 0 1 {name=l37 lab=GN}
N 2420 -270 2420 -240 {lab=OUTN}
C {lab_pin.sym} 2420 -240 0 1 {name=l38 lab=OUTN}
N 2380 -300 2340 -300 {lab=VBPC}
C {lab_pin.sym} 2340 -300 0 0 {name=l39 lab=VBPC}
N 2420 -300 2460 -300 {lab=VDD}
C {lab_pin.sym} 2460 -300 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MCNN L=1 W=14.75 nf=2 mult=1 ad=2.1387 as=4.2775 pd=15.33 ps=30.66 nrd=0.0197 nrs=0.0197 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 -30 2420 -60 {lab=OUTN}
C {lab_pin.sym} 2420 -60 0 1 {name=l41 lab=OUTN}
N 2420 30 2420 60 {lab=FN}
C {lab_pin.sym} 2420 60 0 1 {name=l42 lab=FN}
N 2380 0 2340 0 {lab=VBNC}
C {lab_pin.sym} 2340 0 0 0 {name=l43 lab=VBNC}
N 2420 0 2460 0 {lab=VSS}
C {lab_pin.sym} 2460 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=MSN L=2 W=22 nf=3 mult=1 ad=4.2533 as=4.2533 pd=30.4933 ps=30.4933 nrd=0.0132 nrs=0.0132 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 220 2220 190 {lab=FN}
C {lab_pin.sym} 2220 190 0 1 {name=l45 lab=FN}
N 2220 280 2220 310 {lab=VSS}
C {lab_pin.sym} 2220 310 0 1 {name=l46 lab=VSS}
N 2180 250 2140 250 {lab=VBN}
C {lab_pin.sym} 2140 250 0 0 {name=l47 lab=VBN}
N 2220 250 2260 250 {lab=VSS}
C {lab_pin.sym} 2260 250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 250 0 0 {name=MSCN L=2 W=22 nf=3 mult=1 ad=4.2533 as=4.2533 pd=30.4933 ps=30.4933 nrd=0.0132 nrs=0.0132 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 220 2620 190 {lab=FN}
C {lab_pin.sym} 2620 190 0 1 {name=l49 lab=FN}
N 2620 280 2620 310 {lab=VSS}
C {lab_pin.sym} 2620 310 0 1 {name=l50 lab=VSS}
N 2580 250 2540 250 {lab=CMC}
C {lab_pin.sym} 2540 250 0 0 {name=l51 lab=CMC}
N 2620 250 2660 250 {lab=VSS}
C {lab_pin.sym} 2660 250 0 1 {name=l52 lab=VSS}
C {capa.sym} 600 300 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 270 0 0 {name=l53 lab=FP}
C {lab_pin.sym} 600 330 0 0 {name=l54 lab=VSS}
T {est. wire} 615 335 0 0 0.15 0.15 {}
C {capa.sym} 1800 300 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 270 0 0 {name=l55 lab=FN}
C {lab_pin.sym} 1800 330 0 0 {name=l56 lab=VSS}
T {est. wire} 1815 335 0 0 0.15 0.15 {}
C {capa.sym} 1200 -380 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -410 0 0 {name=l57 lab=TAIL}
C {lab_pin.sym} 1200 -350 0 0 {name=l58 lab=VSS}
T {est. wire} 1215 -345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -700 0 0 {name=CLP model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -730 0 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 1800 -670 0 0 {name=l91 lab=VSS}
T {grounded load, holds the output common mode through the clock edges} 1830 -710 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -700 0 0 {name=CLN model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 0 {name=l92 lab=OUTN}
C {lab_pin.sym} 2100 -670 0 0 {name=l93 lab=VSS}
