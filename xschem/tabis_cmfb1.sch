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
C {iopin.sym} -1100 -560 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -1100 -540 0 0 {name=p4 lab=OUTN}
C {opin.sym} -1100 -520 0 0 {name=p5 lab=CMC}
C {ipin.sym} -1100 -500 0 0 {name=p6 lab=VCM}
C {ipin.sym} -1100 -480 0 0 {name=p7 lab=VBN}
C {ipin.sym} -1100 -460 0 0 {name=p8 lab=P1}
C {ipin.sym} -1100 -440 0 0 {name=p9 lab=P1B}
C {ipin.sym} -1100 -420 0 0 {name=p10 lab=P2}
C {ipin.sym} -1100 -400 0 0 {name=p11 lab=P2B}
C {ipin.sym} -1100 -380 0 0 {name=p12 lab=RST}
C {ipin.sym} -1100 -360 0 0 {name=p13 lab=RSTB}
T {SWITCHED-CAPACITOR CMFB} -1000 -700 0 0 0.3 0.3 {}
T {REFRESH IN PHASE 1, SHARE IN PHASE 2} 600 -420 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CSP model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=CMC}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=OUTP}
T {sense 100 fF, top plate on CMC} 30 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CSN model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l3 lab=CMC}
C {lab_pin.sym} 600 -170 0 0 {name=l4 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CRP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l5 lab=RBP}
C {lab_pin.sym} 1800 30 0 0 {name=l6 lab=RAP}
T {refresh 50 fF} 1830 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=M1AP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1420 -330 1420 -360 {lab=RAP}
C {lab_pin.sym} 1420 -360 0 1 {name=l7 lab=RAP}
N 1420 -270 1420 -240 {lab=VCM}
C {lab_pin.sym} 1420 -240 0 1 {name=l8 lab=VCM}
N 1380 -300 1340 -300 {lab=P1}
C {lab_pin.sym} 1340 -300 0 0 {name=l9 lab=P1}
N 1420 -300 1460 -300 {lab=VSS}
C {lab_pin.sym} 1460 -300 0 1 {name=l10 lab=VSS}
T {lvt gates. A standard gate is off near
mid-rail at ss_cold} 1530 -315 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=M1BP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1420 -180 1420 -210 {lab=RAP}
C {lab_pin.sym} 1420 -210 0 1 {name=l11 lab=RAP}
N 1420 -120 1420 -90 {lab=VCM}
C {lab_pin.sym} 1420 -90 0 1 {name=l12 lab=VCM}
N 1380 -150 1340 -150 {lab=P1B}
C {lab_pin.sym} 1340 -150 0 0 {name=l13 lab=P1B}
N 1420 -150 1460 -150 {lab=VDD}
C {lab_pin.sym} 1460 -150 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -300 0 0 {name=M2AP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2220 -330 2220 -360 {lab=RAP}
C {lab_pin.sym} 2220 -360 0 1 {name=l15 lab=RAP}
N 2220 -270 2220 -240 {lab=OUTP}
C {lab_pin.sym} 2220 -240 0 1 {name=l16 lab=OUTP}
N 2180 -300 2140 -300 {lab=P2}
C {lab_pin.sym} 2140 -300 0 0 {name=l17 lab=P2}
N 2220 -300 2260 -300 {lab=VSS}
C {lab_pin.sym} 2260 -300 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -150 0 0 {name=M2BP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2220 -180 2220 -210 {lab=RAP}
C {lab_pin.sym} 2220 -210 0 1 {name=l19 lab=RAP}
N 2220 -120 2220 -90 {lab=OUTP}
C {lab_pin.sym} 2220 -90 0 1 {name=l20 lab=OUTP}
N 2180 -150 2140 -150 {lab=P2B}
C {lab_pin.sym} 2140 -150 0 0 {name=l21 lab=P2B}
N 2220 -150 2260 -150 {lab=VDD}
C {lab_pin.sym} 2260 -150 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 250 0 0 {name=M1CP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1420 220 1420 190 {lab=RBP}
C {lab_pin.sym} 1420 190 0 1 {name=l23 lab=RBP}
N 1420 280 1420 310 {lab=VBN}
C {lab_pin.sym} 1420 310 0 1 {name=l24 lab=VBN}
N 1380 250 1340 250 {lab=P1}
C {lab_pin.sym} 1340 250 0 0 {name=l25 lab=P1}
N 1420 250 1460 250 {lab=VSS}
C {lab_pin.sym} 1460 250 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 250 0 0 {name=M2CP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2220 220 2220 190 {lab=RBP}
C {lab_pin.sym} 2220 190 0 1 {name=l27 lab=RBP}
N 2220 280 2220 310 {lab=CMC}
C {lab_pin.sym} 2220 310 0 1 {name=l28 lab=CMC}
N 2180 250 2140 250 {lab=P2}
C {lab_pin.sym} 2140 250 0 0 {name=l29 lab=P2}
N 2220 250 2260 250 {lab=VSS}
C {lab_pin.sym} 2260 250 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=CRN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l31 lab=RBN}
C {lab_pin.sym} 3400 30 0 0 {name=l32 lab=RAN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -300 0 0 {name=M1AN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3020 -330 3020 -360 {lab=RAN}
C {lab_pin.sym} 3020 -360 0 1 {name=l33 lab=RAN}
N 3020 -270 3020 -240 {lab=VCM}
C {lab_pin.sym} 3020 -240 0 1 {name=l34 lab=VCM}
N 2980 -300 2940 -300 {lab=P1}
C {lab_pin.sym} 2940 -300 0 0 {name=l35 lab=P1}
N 3020 -300 3060 -300 {lab=VSS}
C {lab_pin.sym} 3060 -300 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -150 0 0 {name=M1BN L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3020 -180 3020 -210 {lab=RAN}
C {lab_pin.sym} 3020 -210 0 1 {name=l37 lab=RAN}
N 3020 -120 3020 -90 {lab=VCM}
C {lab_pin.sym} 3020 -90 0 1 {name=l38 lab=VCM}
N 2980 -150 2940 -150 {lab=P1B}
C {lab_pin.sym} 2940 -150 0 0 {name=l39 lab=P1B}
N 3020 -150 3060 -150 {lab=VDD}
C {lab_pin.sym} 3060 -150 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -300 0 0 {name=M2AN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3820 -330 3820 -360 {lab=RAN}
C {lab_pin.sym} 3820 -360 0 1 {name=l41 lab=RAN}
N 3820 -270 3820 -240 {lab=OUTN}
C {lab_pin.sym} 3820 -240 0 1 {name=l42 lab=OUTN}
N 3780 -300 3740 -300 {lab=P2}
C {lab_pin.sym} 3740 -300 0 0 {name=l43 lab=P2}
N 3820 -300 3860 -300 {lab=VSS}
C {lab_pin.sym} 3860 -300 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -150 0 0 {name=M2BN L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3820 -180 3820 -210 {lab=RAN}
C {lab_pin.sym} 3820 -210 0 1 {name=l45 lab=RAN}
N 3820 -120 3820 -90 {lab=OUTN}
C {lab_pin.sym} 3820 -90 0 1 {name=l46 lab=OUTN}
N 3780 -150 3740 -150 {lab=P2B}
C {lab_pin.sym} 3740 -150 0 0 {name=l47 lab=P2B}
N 3820 -150 3860 -150 {lab=VDD}
C {lab_pin.sym} 3860 -150 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 250 0 0 {name=M1CN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3020 220 3020 190 {lab=RBN}
C {lab_pin.sym} 3020 190 0 1 {name=l49 lab=RBN}
N 3020 280 3020 310 {lab=VBN}
C {lab_pin.sym} 3020 310 0 1 {name=l50 lab=VBN}
N 2980 250 2940 250 {lab=P1}
C {lab_pin.sym} 2940 250 0 0 {name=l51 lab=P1}
N 3020 250 3060 250 {lab=VSS}
C {lab_pin.sym} 3060 250 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 250 0 0 {name=M2CN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3820 220 3820 190 {lab=RBN}
C {lab_pin.sym} 3820 190 0 1 {name=l53 lab=RBN}
N 3820 280 3820 310 {lab=CMC}
C {lab_pin.sym} 3820 310 0 1 {name=l54 lab=CMC}
N 3780 250 3740 250 {lab=P2}
C {lab_pin.sym} 3740 250 0 0 {name=l55 lab=P2}
N 3820 250 3860 250 {lab=VSS}
C {lab_pin.sym} 3860 250 0 1 {name=l56 lab=VSS}
T {reset precharge} -40 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MRA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 220 20 190 {lab=CMC}
C {lab_pin.sym} 20 190 0 1 {name=l57 lab=CMC}
N 20 280 20 310 {lab=VBN}
C {lab_pin.sym} 20 310 0 1 {name=l58 lab=VBN}
N -20 250 -60 250 {lab=RST}
C {lab_pin.sym} -60 250 0 0 {name=l59 lab=RST}
N 20 250 60 250 {lab=VSS}
C {lab_pin.sym} 60 250 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MRB L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 420 20 390 {lab=CMC}
C {lab_pin.sym} 20 390 0 1 {name=l61 lab=CMC}
N 20 480 20 510 {lab=VBN}
C {lab_pin.sym} 20 510 0 1 {name=l62 lab=VBN}
N -20 450 -60 450 {lab=RSTB}
C {lab_pin.sym} -60 450 0 0 {name=l63 lab=RSTB}
N 20 450 60 450 {lab=VDD}
C {lab_pin.sym} 60 450 0 1 {name=l64 lab=VDD}
C {capa.sym} 600 100 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 70 0 0 {name=l65 lab=CMC}
C {lab_pin.sym} 600 130 0 0 {name=l66 lab=VSS}
T {est. wire} 615 135 0 0 0.15 0.15 {}
