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
C {ipin.sym} -1100 -560 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -1100 -540 0 0 {name=p4 lab=EN}
C {opin.sym} -1100 -520 0 0 {name=p5 lab=VBP}
C {opin.sym} -1100 -500 0 0 {name=p6 lab=VBPC}
C {opin.sym} -1100 -480 0 0 {name=p7 lab=VBNC}
C {opin.sym} -1100 -460 0 0 {name=p8 lab=VBN}
T {BIAS CHAIN} -1000 -700 0 0 0.3 0.3 {}
T {Each level is made from the one before it, starting at IBIAS, so there is no self-biased loop and no start-up circuit.} -1000 -640 0 0 0.2 0.2 {}
T {EN INVERTER} -840 -360 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -260 0 0 {name=MINVP L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -780 -290 -780 -320 {lab=VDD}
C {lab_pin.sym} -780 -320 0 1 {name=l1 lab=VDD}
N -780 -230 -780 -200 {lab=ENB}
C {lab_pin.sym} -780 -200 0 1 {name=l2 lab=ENB}
N -820 -260 -860 -260 {lab=EN}
C {lab_pin.sym} -860 -260 0 0 {name=l3 lab=EN}
N -780 -260 -740 -260 {lab=VDD}
C {lab_pin.sym} -740 -260 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -60 0 0 {name=MINVN L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -780 -90 -780 -120 {lab=ENB}
C {lab_pin.sym} -780 -120 0 1 {name=l5 lab=ENB}
N -780 -30 -780 0 {lab=VSS}
C {lab_pin.sym} -780 0 0 1 {name=l6 lab=VSS}
N -820 -60 -860 -60 {lab=EN}
C {lab_pin.sym} -860 -60 0 0 {name=l7 lab=EN}
N -780 -60 -740 -60 {lab=VSS}
C {lab_pin.sym} -740 -60 0 1 {name=l8 lab=VSS}
T {L=1 for low leakage} -670 -75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN0 L=2 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 170 20 140 {lab=IBIAS}
C {lab_pin.sym} 20 140 0 1 {name=l9 lab=IBIAS}
N 20 230 20 260 {lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l10 lab=VSS}
N -20 200 -60 200 {lab=IBIAS}
C {lab_pin.sym} -60 200 0 0 {name=l11 lab=IBIAS}
N 20 200 60 200 {lab=VSS}
C {lab_pin.sym} 60 200 0 1 {name=l12 lab=VSS}
T {IBIAS diode, sink density} 130 185 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN1 L=2 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 170 620 140 {lab=PB0}
C {lab_pin.sym} 620 140 0 1 {name=l13 lab=PB0}
N 620 230 620 260 {lab=VSS}
C {lab_pin.sym} 620 260 0 1 {name=l14 lab=VSS}
N 580 200 540 200 {lab=IBIAS}
C {lab_pin.sym} 540 200 0 0 {name=l15 lab=IBIAS}
N 620 200 660 200 {lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l16 lab=VSS}
T {4 uA} 730 185 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP1 L=2 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -230 620 -260 {lab=VDD}
C {lab_pin.sym} 620 -260 0 1 {name=l17 lab=VDD}
N 620 -170 620 -140 {lab=PB0}
C {lab_pin.sym} 620 -140 0 1 {name=l18 lab=PB0}
N 580 -200 540 -200 {lab=PB0}
C {lab_pin.sym} 540 -200 0 0 {name=l19 lab=PB0}
N 620 -200 660 -200 {lab=VDD}
C {lab_pin.sym} 660 -200 0 1 {name=l20 lab=VDD}
T {pfet diode, load density} 730 -215 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP3 L=2 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -230 1220 -260 {lab=VDD}
C {lab_pin.sym} 1220 -260 0 1 {name=l21 lab=VDD}
N 1220 -170 1220 -140 {lab=VBNC}
C {lab_pin.sym} 1220 -140 0 1 {name=l22 lab=VBNC}
N 1180 -200 1140 -200 {lab=PB0}
C {lab_pin.sym} 1140 -200 0 0 {name=l23 lab=PB0}
N 1220 -200 1260 -200 {lab=VDD}
C {lab_pin.sym} 1260 -200 0 1 {name=l24 lab=VDD}
T {4 uA} 1330 -215 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNC L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 170 1220 140 {lab=VBNC}
C {lab_pin.sym} 1220 140 0 1 {name=l25 lab=VBNC}
N 1220 230 1220 260 {lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l26 lab=VSS}
N 1180 200 1140 200 {lab=VBNC}
C {lab_pin.sym} 1140 200 0 0 {name=l27 lab=VBNC}
N 1220 200 1260 200 {lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l28 lab=VSS}
T {VBNC diode. W=1 L=2 puts 0.15-0.21 V on the
sinks at every corner} 1330 185 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPC L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 -230 1820 -260 {lab=VDD}
C {lab_pin.sym} 1820 -260 0 1 {name=l29 lab=VDD}
N 1820 -170 1820 -140 {lab=VBPC}
C {lab_pin.sym} 1820 -140 0 1 {name=l30 lab=VBPC}
N 1780 -200 1740 -200 {lab=VBPC}
C {lab_pin.sym} 1740 -200 0 0 {name=l31 lab=VBPC}
N 1820 -200 1860 -200 {lab=VDD}
C {lab_pin.sym} 1860 -200 0 1 {name=l32 lab=VDD}
T {VBPC diode. W=1 L=1 puts 0.15-0.20 V on the
loads at every corner} 1930 -215 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN4 L=2 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 170 1820 140 {lab=VBPC}
C {lab_pin.sym} 1820 140 0 1 {name=l33 lab=VBPC}
N 1820 230 1820 260 {lab=VSS}
C {lab_pin.sym} 1820 260 0 1 {name=l34 lab=VSS}
N 1780 200 1740 200 {lab=IBIAS}
C {lab_pin.sym} 1740 200 0 0 {name=l35 lab=IBIAS}
N 1820 200 1860 200 {lab=VSS}
C {lab_pin.sym} 1860 200 0 1 {name=l36 lab=VSS}
T {4 uA} 1930 185 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MP5 L=2 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2420 -230 2420 -260 {lab=VDD}
C {lab_pin.sym} 2420 -260 0 1 {name=l37 lab=VDD}
N 2420 -170 2420 -140 {lab=VBN}
C {lab_pin.sym} 2420 -140 0 1 {name=l38 lab=VBN}
N 2380 -200 2340 -200 {lab=PB0}
C {lab_pin.sym} 2340 -200 0 0 {name=l39 lab=PB0}
N 2420 -200 2460 -200 {lab=VDD}
C {lab_pin.sym} 2460 -200 0 1 {name=l40 lab=VDD}
T {4 uA} 2530 -215 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MN5C L=1 W=5.25 nf=1 mult=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 nrd=0.0552 nrs=0.0552 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 70 2420 40 {lab=VBN}
C {lab_pin.sym} 2420 40 0 1 {name=l41 lab=VBN}
N 2420 130 2420 160 {lab=NS5}
C {lab_pin.sym} 2420 160 0 1 {name=l42 lab=NS5}
N 2380 100 2340 100 {lab=VBNC}
C {lab_pin.sym} 2340 100 0 0 {name=l43 lab=VBNC}
N 2420 100 2460 100 {lab=VSS}
C {lab_pin.sym} 2460 100 0 1 {name=l44 lab=VSS}
T {nfet cascode replica} 2530 85 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MN5 L=2 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 220 2420 190 {lab=NS5}
C {lab_pin.sym} 2420 190 0 1 {name=l45 lab=NS5}
N 2420 280 2420 310 {lab=VSS}
C {lab_pin.sym} 2420 310 0 1 {name=l46 lab=VSS}
N 2380 250 2340 250 {lab=VBN}
C {lab_pin.sym} 2340 250 0 0 {name=l47 lab=VBN}
N 2420 250 2460 250 {lab=VSS}
C {lab_pin.sym} 2460 250 0 1 {name=l48 lab=VSS}
T {sink replica, VBN} 2530 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -250 0 0 {name=MP6 L=2 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3020 -280 3020 -310 {lab=VDD}
C {lab_pin.sym} 3020 -310 0 1 {name=l49 lab=VDD}
N 3020 -220 3020 -190 {lab=PS6}
C {lab_pin.sym} 3020 -190 0 1 {name=l50 lab=PS6}
N 2980 -250 2940 -250 {lab=VBP}
C {lab_pin.sym} 2940 -250 0 0 {name=l51 lab=VBP}
N 3020 -250 3060 -250 {lab=VDD}
C {lab_pin.sym} 3060 -250 0 1 {name=l52 lab=VDD}
T {load replica, VBP} 3130 -265 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -100 0 0 {name=MP6C L=1 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3020 -130 3020 -160 {lab=PS6}
C {lab_pin.sym} 3020 -160 0 1 {name=l53 lab=PS6}
N 3020 -70 3020 -40 {lab=VBP}
C {lab_pin.sym} 3020 -40 0 1 {name=l54 lab=VBP}
N 2980 -100 2940 -100 {lab=VBPC}
C {lab_pin.sym} 2940 -100 0 0 {name=l55 lab=VBPC}
N 3020 -100 3060 -100 {lab=VDD}
C {lab_pin.sym} 3060 -100 0 1 {name=l56 lab=VDD}
T {pfet cascode replica} 3130 -115 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MN6 L=2 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3020 170 3020 140 {lab=VBP}
C {lab_pin.sym} 3020 140 0 1 {name=l57 lab=VBP}
N 3020 230 3020 260 {lab=VSS}
C {lab_pin.sym} 3020 260 0 1 {name=l58 lab=VSS}
N 2980 200 2940 200 {lab=IBIAS}
C {lab_pin.sym} 2940 200 0 0 {name=l59 lab=IBIAS}
N 3020 200 3060 200 {lab=VSS}
C {lab_pin.sym} 3060 200 0 1 {name=l60 lab=VSS}
T {4 uA} 3130 185 0 0 0.18 0.18 {}
T {POWER-DOWN CLAMPS} 3560 -360 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -250 0 0 {name=MCLP0 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 -280 3620 -310 {lab=VDD}
C {lab_pin.sym} 3620 -310 0 1 {name=l61 lab=VDD}
N 3620 -220 3620 -190 {lab=PB0}
C {lab_pin.sym} 3620 -190 0 1 {name=l62 lab=PB0}
N 3580 -250 3540 -250 {lab=EN}
C {lab_pin.sym} 3540 -250 0 0 {name=l63 lab=EN}
N 3620 -250 3660 -250 {lab=VDD}
C {lab_pin.sym} 3660 -250 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -250 0 0 {name=MCLP1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 -280 3920 -310 {lab=VDD}
C {lab_pin.sym} 3920 -310 0 1 {name=l65 lab=VDD}
N 3920 -220 3920 -190 {lab=VBP}
C {lab_pin.sym} 3920 -190 0 1 {name=l66 lab=VBP}
N 3880 -250 3840 -250 {lab=EN}
C {lab_pin.sym} 3840 -250 0 0 {name=l67 lab=EN}
N 3920 -250 3960 -250 {lab=VDD}
C {lab_pin.sym} 3960 -250 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -250 0 0 {name=MCLP2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4220 -280 4220 -310 {lab=VDD}
C {lab_pin.sym} 4220 -310 0 1 {name=l69 lab=VDD}
N 4220 -220 4220 -190 {lab=VBPC}
C {lab_pin.sym} 4220 -190 0 1 {name=l70 lab=VBPC}
N 4180 -250 4140 -250 {lab=EN}
C {lab_pin.sym} 4140 -250 0 0 {name=l71 lab=EN}
N 4220 -250 4260 -250 {lab=VDD}
C {lab_pin.sym} 4260 -250 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MCLN0 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 170 3620 140 {lab=IBIAS}
C {lab_pin.sym} 3620 140 0 1 {name=l73 lab=IBIAS}
N 3620 230 3620 260 {lab=VSS}
C {lab_pin.sym} 3620 260 0 1 {name=l74 lab=VSS}
N 3580 200 3540 200 {lab=ENB}
C {lab_pin.sym} 3540 200 0 0 {name=l75 lab=ENB}
N 3620 200 3660 200 {lab=VSS}
C {lab_pin.sym} 3660 200 0 1 {name=l76 lab=VSS}
T {takes IBIAS if the source stays on} 3730 185 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 350 0 0 {name=MCLN1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3920 320 3920 290 {lab=VBN}
C {lab_pin.sym} 3920 290 0 1 {name=l77 lab=VBN}
N 3920 380 3920 410 {lab=VSS}
C {lab_pin.sym} 3920 410 0 1 {name=l78 lab=VSS}
N 3880 350 3840 350 {lab=ENB}
C {lab_pin.sym} 3840 350 0 0 {name=l79 lab=ENB}
N 3920 350 3960 350 {lab=VSS}
C {lab_pin.sym} 3960 350 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 350 0 0 {name=MCLN2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4220 320 4220 290 {lab=VBNC}
C {lab_pin.sym} 4220 290 0 1 {name=l81 lab=VBNC}
N 4220 380 4220 410 {lab=VSS}
C {lab_pin.sym} 4220 410 0 1 {name=l82 lab=VSS}
N 4180 350 4140 350 {lab=ENB}
C {lab_pin.sym} 4140 350 0 0 {name=l83 lab=ENB}
N 4220 350 4260 350 {lab=VSS}
C {lab_pin.sym} 4260 350 0 1 {name=l84 lab=VSS}
