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
C {ipin.sym} -600 -560 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=EN}
C {opin.sym} -600 -520 0 0 {name=p5 lab=VBP}
C {opin.sym} -600 -500 0 0 {name=p6 lab=VBPC}
C {opin.sym} -600 -480 0 0 {name=p7 lab=VBNC}
C {opin.sym} -600 -460 0 0 {name=p8 lab=VBN}
T {BIAS: IBIAS diode, then pfet level, cascode levels and low-voltage cascode references} -600 -700 0 0 0.3 0.3 {}
T {power-down inverter} -420 -360 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -260 0 0 {name=MINVP L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -290 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -380 -230 0 1 {name=l2 lab=ENB}
C {lab_pin.sym} -420 -260 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -380 -260 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -160 0 0 {name=MINVN L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -190 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -380 -130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -420 -160 0 0 {name=l7 lab=EN}
C {lab_pin.sym} -380 -160 0 1 {name=l8 lab=VSS}
T {long L, leakage only} -320 -185 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN0 L=2 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {IBIAS diode, 10 uA at 0.5 uA/um like every L=2 nfet} 80 175 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=PB0}
C {lab_pin.sym} 320 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}
T {4 uA} 380 175 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP1 L=2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l18 lab=PB0}
C {lab_pin.sym} 280 -200 0 0 {name=l19 lab=PB0}
C {lab_pin.sym} 320 -200 0 1 {name=l20 lab=VDD}
T {pfet diode, 1/3 uA/um like every L=2 pfet} 380 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP3 L=2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l22 lab=VBNC}
C {lab_pin.sym} 580 -200 0 0 {name=l23 lab=PB0}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VDD}
T {4 uA} 680 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNC L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=VBNC}
C {lab_pin.sym} 620 230 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=VBNC}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}
T {VBNC diode at 0.67 uA per square, gives about 0.2 V on the nfet sinks} 680 175 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPC L=1.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l30 lab=VBPC}
C {lab_pin.sym} 880 -200 0 0 {name=l31 lab=VBPC}
C {lab_pin.sym} 920 -200 0 1 {name=l32 lab=VDD}
T {VBPC diode at 1 uA per square, gives about 0.2 V on the pfet loads} 980 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN4 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=VBPC}
C {lab_pin.sym} 920 230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l35 lab=IBIAS}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=VSS}
T {4 uA} 980 175 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP5 L=2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l38 lab=VBN}
C {lab_pin.sym} 1180 -200 0 0 {name=l39 lab=PB0}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=VDD}
T {4 uA} 1280 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN5C L=1 W=2.67 nf=1 mult=1 ad=0.7743 as=0.7743 pd=5.92 ps=5.92 nrd=0.1086 nrs=0.1086 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l41 lab=VBN}
C {lab_pin.sym} 1220 130 0 1 {name=l42 lab=NS5}
C {lab_pin.sym} 1180 100 0 0 {name=l43 lab=VBNC}
C {lab_pin.sym} 1220 100 0 1 {name=l44 lab=VSS}
T {replica of the OTA nfet cascode} 1280 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MN5 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l45 lab=NS5}
C {lab_pin.sym} 1220 280 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 250 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 1220 250 0 1 {name=l48 lab=VSS}
T {VBN, sink replica at its own Vds} 1280 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MP6 L=2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1520 -220 0 1 {name=l50 lab=PS6}
C {lab_pin.sym} 1480 -250 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 1520 -250 0 1 {name=l52 lab=VDD}
T {VBP, load replica at its own Vsd} 1580 -275 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MP6C L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l53 lab=PS6}
C {lab_pin.sym} 1520 -70 0 1 {name=l54 lab=VBP}
C {lab_pin.sym} 1480 -100 0 0 {name=l55 lab=VBPC}
C {lab_pin.sym} 1520 -100 0 1 {name=l56 lab=VDD}
T {replica of the OTA pfet cascode} 1580 -125 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN6 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l57 lab=VBP}
C {lab_pin.sym} 1520 230 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l59 lab=IBIAS}
C {lab_pin.sym} 1520 200 0 1 {name=l60 lab=VSS}
T {4 uA} 1580 175 0 0 0.18 0.18 {}
T {POWER-DOWN CLAMPS: EN low pulls every level to its off rail} 1780 -360 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=MCLP0 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1820 -220 0 1 {name=l62 lab=PB0}
C {lab_pin.sym} 1780 -250 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 1820 -250 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -250 0 0 {name=MCLP1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -280 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1970 -220 0 1 {name=l66 lab=VBP}
C {lab_pin.sym} 1930 -250 0 0 {name=l67 lab=EN}
C {lab_pin.sym} 1970 -250 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -250 0 0 {name=MCLP2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -280 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2120 -220 0 1 {name=l70 lab=VBPC}
C {lab_pin.sym} 2080 -250 0 0 {name=l71 lab=EN}
C {lab_pin.sym} 2120 -250 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MCLN0 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l73 lab=IBIAS}
C {lab_pin.sym} 1820 230 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l75 lab=ENB}
C {lab_pin.sym} 1820 200 0 1 {name=l76 lab=VSS}
T {takes the bench current if IBIAS stays on} 1880 175 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 350 0 0 {name=MCLN1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 320 0 1 {name=l77 lab=VBN}
C {lab_pin.sym} 1970 380 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1930 350 0 0 {name=l79 lab=ENB}
C {lab_pin.sym} 1970 350 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 350 0 0 {name=MCLN2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 320 0 1 {name=l81 lab=VBNC}
C {lab_pin.sym} 2120 380 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2080 350 0 0 {name=l83 lab=ENB}
C {lab_pin.sym} 2120 350 0 1 {name=l84 lab=VSS}
