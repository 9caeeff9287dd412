v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -520 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -500 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=CMC}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=VBP}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -600 -420 0 0 {name=p10 lab=VBNC}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=VBN}
T {FOLDED CASCODE: tail 20 uA, folding branches 20 uA up and 30 uA down} -600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MT L=2 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 620 -470 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} 580 -500 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 620 -500 0 1 {name=l4 lab=VDD}
T {tail 20 uA, same density as the loads; keeps 0.5 V at ss_cold} 680 -525 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -250 0 0 {name=MIP L=2 W=42.5 nf=5 mult=1 ad=7.395 as=7.395 pd=52.74 ps=52.74 nrd=0.0068 nrs=0.0068 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -280 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 470 -220 0 1 {name=l6 lab=FN}
C {lab_pin.sym} 430 -250 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 470 -250 0 1 {name=l8 lab=TAIL}
T {lvt pair, 85 um2, bulk on its source for headroom} 530 -275 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -250 0 0 {name=MIN L=2 W=42.5 nf=5 mult=1 ad=7.395 as=7.395 pd=52.74 ps=52.74 nrd=0.0068 nrs=0.0068 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -280 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 770 -220 0 1 {name=l10 lab=FP}
C {lab_pin.sym} 730 -250 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 770 -250 0 1 {name=l12 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MLP L=2 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 -470 0 1 {name=l14 lab=GP}
C {lab_pin.sym} -20 -500 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 20 -500 0 1 {name=l16 lab=VDD}
T {load 20 uA, about 0.2 V at ss_cold} 80 -525 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MCPP L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 20 -270 0 1 {name=l18 lab=OUTP}
C {lab_pin.sym} -20 -300 0 0 {name=l19 lab=VBPC}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=VDD}
T {pfet cascode} 80 -325 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCNP L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 20 30 0 1 {name=l22 lab=FP}
C {lab_pin.sym} -20 0 0 0 {name=l23 lab=VBNC}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=VSS}
T {nfet cascode} 80 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 250 0 0 {name=MSP L=2 W=30 nf=5 mult=1 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 220 0 1 {name=l25 lab=FP}
C {lab_pin.sym} -80 280 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -120 250 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} -80 250 0 1 {name=l28 lab=VSS}
T {sink 15 uA, L=2 for flicker} -20 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MSCP L=2 W=30 nf=5 mult=1 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l29 lab=FP}
C {lab_pin.sym} 120 280 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 80 250 0 0 {name=l31 lab=CMC}
C {lab_pin.sym} 120 250 0 1 {name=l32 lab=VSS}
T {CM control half: CMC above VBN pulls the outputs down} 180 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MLN L=2 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 -470 0 1 {name=l34 lab=GN}
C {lab_pin.sym} 1180 -500 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 1220 -500 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MCPN L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l37 lab=GN}
C {lab_pin.sym} 1220 -270 0 1 {name=l38 lab=OUTN}
C {lab_pin.sym} 1180 -300 0 0 {name=l39 lab=VBPC}
C {lab_pin.sym} 1220 -300 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCNN L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 1220 30 0 1 {name=l42 lab=FN}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=VBNC}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MSN L=2 W=30 nf=5 mult=1 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l45 lab=FN}
C {lab_pin.sym} 1120 280 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1080 250 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 1120 250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=MSCN L=2 W=30 nf=5 mult=1 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l49 lab=FN}
C {lab_pin.sym} 1320 280 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1280 250 0 0 {name=l51 lab=CMC}
C {lab_pin.sym} 1320 250 0 1 {name=l52 lab=VSS}
C {capa.sym} 300 300 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 270 0 0 {name=l53 lab=FP}
C {lab_pin.sym} 300 330 0 0 {name=l54 lab=VSS}
T {est. wire} 315 335 0 0 0.15 0.15 {}
C {capa.sym} 900 300 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 270 0 0 {name=l55 lab=FN}
C {lab_pin.sym} 900 330 0 0 {name=l56 lab=VSS}
T {est. wire} 915 335 0 0 0.15 0.15 {}
C {capa.sym} 600 -380 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -410 0 0 {name=l57 lab=TAIL}
C {lab_pin.sym} 600 -350 0 0 {name=l58 lab=VSS}
T {est. wire} 615 -345 0 0 0.15 0.15 {}
