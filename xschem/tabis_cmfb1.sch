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
C {iopin.sym} -600 -560 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=OUTN}
C {opin.sym} -600 -520 0 0 {name=p5 lab=CMC}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=VCM}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=VBN}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=P1}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=P1B}
C {ipin.sym} -600 -420 0 0 {name=p10 lab=P2}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=P2B}
C {ipin.sym} -600 -380 0 0 {name=p12 lab=RST}
C {ipin.sym} -600 -360 0 0 {name=p13 lab=RSTB}
T {SC CMFB: sense 100 fF a side, refresh 50 fF a side} -600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CSP model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=CMC}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=OUTP}
T {sense 100 fF, top plate on CMC} 30 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=CSN model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l3 lab=CMC}
C {lab_pin.sym} 300 -170 0 0 {name=l4 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CRP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l5 lab=RBP}
C {lab_pin.sym} 900 30 0 0 {name=l6 lab=RAP}
T {refresh 50 fF: VCM - VBN in phase 1} 930 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=M1AP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l7 lab=RAP}
C {lab_pin.sym} 720 -270 0 1 {name=l8 lab=VCM}
C {lab_pin.sym} 680 -300 0 0 {name=l9 lab=P1}
C {lab_pin.sym} 720 -300 0 1 {name=l10 lab=VSS}
T {lvt gates: a standard gate is off near mid-rail at ss_cold} 780 -325 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -150 0 0 {name=M1BP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l11 lab=RAP}
C {lab_pin.sym} 720 -120 0 1 {name=l12 lab=VCM}
C {lab_pin.sym} 680 -150 0 0 {name=l13 lab=P1B}
C {lab_pin.sym} 720 -150 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=M2AP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l15 lab=RAP}
C {lab_pin.sym} 1120 -270 0 1 {name=l16 lab=OUTP}
C {lab_pin.sym} 1080 -300 0 0 {name=l17 lab=P2}
C {lab_pin.sym} 1120 -300 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -150 0 0 {name=M2BP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l19 lab=RAP}
C {lab_pin.sym} 1120 -120 0 1 {name=l20 lab=OUTP}
C {lab_pin.sym} 1080 -150 0 0 {name=l21 lab=P2B}
C {lab_pin.sym} 1120 -150 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 250 0 0 {name=M1CP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l23 lab=RBP}
C {lab_pin.sym} 720 280 0 1 {name=l24 lab=VBN}
C {lab_pin.sym} 680 250 0 0 {name=l25 lab=P1}
C {lab_pin.sym} 720 250 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 250 0 0 {name=M2CP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l27 lab=RBP}
C {lab_pin.sym} 1120 280 0 1 {name=l28 lab=CMC}
C {lab_pin.sym} 1080 250 0 0 {name=l29 lab=P2}
C {lab_pin.sym} 1120 250 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=CRN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l31 lab=RBN}
C {lab_pin.sym} 1700 30 0 0 {name=l32 lab=RAN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=M1AN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l33 lab=RAN}
C {lab_pin.sym} 1520 -270 0 1 {name=l34 lab=VCM}
C {lab_pin.sym} 1480 -300 0 0 {name=l35 lab=P1}
C {lab_pin.sym} 1520 -300 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -150 0 0 {name=M1BN L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l37 lab=RAN}
C {lab_pin.sym} 1520 -120 0 1 {name=l38 lab=VCM}
C {lab_pin.sym} 1480 -150 0 0 {name=l39 lab=P1B}
C {lab_pin.sym} 1520 -150 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -300 0 0 {name=M2AN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l41 lab=RAN}
C {lab_pin.sym} 1920 -270 0 1 {name=l42 lab=OUTN}
C {lab_pin.sym} 1880 -300 0 0 {name=l43 lab=P2}
C {lab_pin.sym} 1920 -300 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -150 0 0 {name=M2BN L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 1 {name=l45 lab=RAN}
C {lab_pin.sym} 1920 -120 0 1 {name=l46 lab=OUTN}
C {lab_pin.sym} 1880 -150 0 0 {name=l47 lab=P2B}
C {lab_pin.sym} 1920 -150 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=M1CN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l49 lab=RBN}
C {lab_pin.sym} 1520 280 0 1 {name=l50 lab=VBN}
C {lab_pin.sym} 1480 250 0 0 {name=l51 lab=P1}
C {lab_pin.sym} 1520 250 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 250 0 0 {name=M2CN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 220 0 1 {name=l53 lab=RBN}
C {lab_pin.sym} 1920 280 0 1 {name=l54 lab=CMC}
C {lab_pin.sym} 1880 250 0 0 {name=l55 lab=P2}
C {lab_pin.sym} 1920 250 0 1 {name=l56 lab=VSS}
T {reset: CMC to VBN while the outputs sit at VCM} -20 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MRA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l57 lab=CMC}
C {lab_pin.sym} 20 280 0 1 {name=l58 lab=VBN}
C {lab_pin.sym} -20 250 0 0 {name=l59 lab=RST}
C {lab_pin.sym} 20 250 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MRB L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l61 lab=CMC}
C {lab_pin.sym} 20 480 0 1 {name=l62 lab=VBN}
C {lab_pin.sym} -20 450 0 0 {name=l63 lab=RSTB}
C {lab_pin.sym} 20 450 0 1 {name=l64 lab=VDD}
C {capa.sym} 300 100 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 70 0 0 {name=l65 lab=CMC}
C {lab_pin.sym} 300 130 0 0 {name=l66 lab=VSS}
T {est. wire} 315 135 0 0 0.15 0.15 {}
