v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -700 -240 0 0 {name=p4 lab=INN}
C {ipin.sym} -700 -220 0 0 {name=p5 lab=STB}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=P1}
C {ipin.sym} -700 -180 0 0 {name=p7 lab=RST}
C {opin.sym} -700 -160 0 0 {name=p8 lab=Y}
C {opin.sym} -700 -140 0 0 {name=p9 lab=YB}
T {STRONGARM, EVALUATES WHILE STB IS HIGH} -480 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -440 -200 0 0 {name=MP1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -230 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -460 -200 0 0 {name=l11 sig_type=std_logic lab=STB}
C {lab_pin.sym} -420 -170 0 1 {name=l12 sig_type=std_logic lab=XP}
C {lab_pin.sym} -420 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -280 -200 0 0 {name=MP3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 -230 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 -200 0 0 {name=l15 sig_type=std_logic lab=STB}
C {lab_pin.sym} -260 -170 0 1 {name=l16 sig_type=std_logic lab=OA}
C {lab_pin.sym} -260 -200 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -120 -200 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -230 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -200 0 0 {name=l19 sig_type=std_logic lab=OB}
C {lab_pin.sym} -100 -170 0 1 {name=l20 sig_type=std_logic lab=OA}
C {lab_pin.sym} -100 -200 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 -200 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -230 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -200 0 0 {name=l23 sig_type=std_logic lab=OA}
C {lab_pin.sym} 140 -170 0 1 {name=l24 sig_type=std_logic lab=OB}
C {lab_pin.sym} 140 -200 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 -200 0 0 {name=MP4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -200 0 0 {name=l27 sig_type=std_logic lab=STB}
C {lab_pin.sym} 300 -170 0 1 {name=l28 sig_type=std_logic lab=OB}
C {lab_pin.sym} 300 -200 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=MP2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l31 sig_type=std_logic lab=STB}
C {lab_pin.sym} 460 -170 0 1 {name=l32 sig_type=std_logic lab=XN}
C {lab_pin.sym} 460 -200 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {precharge all four nodes to VDD} -470 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 -60 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -90 0 1 {name=l34 sig_type=std_logic lab=OA}
C {lab_pin.sym} -140 -60 0 0 {name=l35 sig_type=std_logic lab=OB}
C {lab_pin.sym} -100 -30 0 1 {name=l36 sig_type=std_logic lab=XP}
C {lab_pin.sym} -100 -60 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 -60 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -90 0 1 {name=l38 sig_type=std_logic lab=OB}
C {lab_pin.sym} 100 -60 0 0 {name=l39 sig_type=std_logic lab=OA}
C {lab_pin.sym} 140 -30 0 1 {name=l40 sig_type=std_logic lab=XN}
C {lab_pin.sym} 140 -60 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 80 0 0 {name=MN1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 50 0 1 {name=l42 sig_type=std_logic lab=XP}
C {lab_pin.sym} -140 80 0 0 {name=l43 sig_type=std_logic lab=INP}
C {lab_pin.sym} -100 110 0 1 {name=l44 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -100 80 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 80 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 50 0 1 {name=l46 sig_type=std_logic lab=XN}
C {lab_pin.sym} 100 80 0 0 {name=l47 sig_type=std_logic lab=INN}
C {lab_pin.sym} 140 110 0 1 {name=l48 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 140 80 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {lvt pair for the low end of the common-mode range; wide and short for current there} -100 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN5 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l50 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l52 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 20 200 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {current limit, about 6 uA at tt: slow enough for 1 mV to build up before the latch fires} 40 180 0 0 0.2 0.2 {}
T {and for a 1 ns transient step to follow it; its gate stays at VDD so STB does not kick TAIL} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l54 sig_type=std_logic lab=SINK}
C {lab_pin.sym} -20 300 0 0 {name=l55 sig_type=std_logic lab=STB}
C {lab_pin.sym} 20 330 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -330 160 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -330 130 0 0 {name=l58 sig_type=std_logic lab=XP}
C {lab_pin.sym} -330 190 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 160 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 330 130 0 0 {name=l60 sig_type=std_logic lab=XN}
C {lab_pin.sym} 330 190 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {about 20 fF each: XP and XN fall over several ns at any common mode} -480 230 0 0 0.2 0.2 {}
C {capa.sym} -330 60 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -330 30 0 0 {name=l62 sig_type=std_logic lab=OA}
C {lab_pin.sym} -330 90 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {est. wire} -315 50 0 0 0.2 0.2 {}
C {capa.sym} 330 60 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 330 30 0 0 {name=l64 sig_type=std_logic lab=OB}
C {lab_pin.sym} 330 90 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {est. wire} 345 50 0 0 0.2 0.2 {}
T {SR LATCH, HOLDS WHILE BOTH OUTPUTS ARE PRECHARGED} 560 -330 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 600 -220 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -220 0 0 {name=l66 sig_type=std_logic lab=OA}
C {lab_pin.sym} 640 -220 0 1 {name=l67 sig_type=std_logic lab=SA}
C {sky130_stdcells/inv_1.sym} 600 -80 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -80 0 0 {name=l68 sig_type=std_logic lab=OB}
C {lab_pin.sym} 640 -80 0 1 {name=l69 sig_type=std_logic lab=SB}
T {inverters give OA and OB equal loads whatever the latch holds} 520 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 780 -200 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 720 -240 0 0 {name=l70 sig_type=std_logic lab=SB}
C {lab_pin.sym} 720 -200 0 0 {name=l71 sig_type=std_logic lab=QB}
C {lab_pin.sym} 720 -160 0 0 {name=l72 sig_type=std_logic lab=RST}
C {lab_pin.sym} 840 -200 0 1 {name=l73 sig_type=std_logic lab=Q}
C {sky130_stdcells/nor3_1.sym} 780 -40 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 720 -80 0 0 {name=l74 sig_type=std_logic lab=SA}
C {lab_pin.sym} 720 -40 0 0 {name=l75 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -40 0 1 {name=l77 sig_type=std_logic lab=QB}
T {RST clears the latch too: a symmetric latch left to itself sits at mid-rail in the} 700 30 0 0 0.2 0.2 {}
T {operating point and draws tens of uA; the spare input keeps both sides loaded alike} 700 50 0 0 0.2 0.2 {}
T {OA falls first when INP > INN, so Q = 1} 700 -110 0 0 0.2 0.2 {}
T {PHASE-1 LATCH} 1020 -330 0 0 0.3 0.3 {}
T {transparent in P1 only, so Y never moves while P2D is high} 1020 -250 0 0 0.2 0.2 {}
T {own transistors in place of a kit latch: the kit netlist has no junction areas, so its} 1020 -230 0 0 0.2 0.2 {}
T {storage node holds under 1 fF and a long time step into a clock edge could flip it} 1020 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MLIP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l201 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1060 230 0 1 {name=l202 sig_type=std_logic lab=P1N}
C {lab_pin.sym} 1060 200 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MLIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l204 sig_type=std_logic lab=P1N}
C {lab_pin.sym} 1020 320 0 0 {name=l205 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1060 350 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 320 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 320 0 0 {name=MLTN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 1 {name=l208 sig_type=std_logic lab=S}
C {lab_pin.sym} 1160 320 0 0 {name=l209 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1200 350 0 1 {name=l210 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1200 320 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1180 200 0 0 {name=MLTP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l212 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1160 200 0 0 {name=l213 sig_type=std_logic lab=P1N}
C {lab_pin.sym} 1200 230 0 1 {name=l214 sig_type=std_logic lab=S}
C {lab_pin.sym} 1200 200 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 200 0 0 {name=MLAP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 200 0 0 {name=l217 sig_type=std_logic lab=S}
C {lab_pin.sym} 1340 230 0 1 {name=l218 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1340 200 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MLBP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l221 sig_type=std_logic lab=CLEARB}
C {lab_pin.sym} 1460 230 0 1 {name=l222 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1460 200 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 320 0 0 {name=MLAN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 290 0 1 {name=l224 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1300 320 0 0 {name=l225 sig_type=std_logic lab=S}
C {lab_pin.sym} 1340 350 0 1 {name=l226 sig_type=std_logic lab=SM}
C {lab_pin.sym} 1340 320 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 440 0 0 {name=MLBN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 410 0 1 {name=l228 sig_type=std_logic lab=SM}
C {lab_pin.sym} 1300 440 0 0 {name=l229 sig_type=std_logic lab=CLEARB}
C {lab_pin.sym} 1340 470 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 440 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MLFP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 200 0 0 {name=l233 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1580 230 0 1 {name=l234 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1580 200 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 80 0 0 {name=MLGP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 50 0 1 {name=l236 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1540 80 0 0 {name=l237 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1580 110 0 1 {name=l238 sig_type=std_logic lab=S}
C {lab_pin.sym} 1580 80 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=MLGN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 290 0 1 {name=l240 sig_type=std_logic lab=S}
C {lab_pin.sym} 1540 320 0 0 {name=l241 sig_type=std_logic lab=P1N}
C {lab_pin.sym} 1580 350 0 1 {name=l242 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1580 320 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=MLFN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l244 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1540 440 0 0 {name=l245 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1580 470 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 440 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MLOP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 200 0 0 {name=l249 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1720 230 0 1 {name=l250 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1720 200 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MLON L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 290 0 1 {name=l252 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1680 320 0 0 {name=l253 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1720 350 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 320 0 1 {name=l255 sig_type=std_logic lab=VSS}
T {minimum devices; the feedback opens while the gate conducts, so the two never fight} 1020 60 0 0 0.2 0.2 {}
T {output sized as the kit cell's for the four DAC selects, DOUT and YB} 1700 380 0 0 0.2 0.2 {}
C {capa.sym} 1900 200 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 170 0 0 {name=l290 sig_type=std_logic lab=S}
C {lab_pin.sym} 1900 230 0 0 {name=l291 sig_type=std_logic lab=VSS}
T {est. wire} 1915 190 0 0 0.2 0.2 {}
C {capa.sym} 2000 200 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 170 0 0 {name=l292 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2000 230 0 0 {name=l293 sig_type=std_logic lab=VSS}
T {est. wire} 2015 190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1360 -200 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1320 -200 0 0 {name=l82 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1400 -200 0 1 {name=l83 sig_type=std_logic lab=YB}
C {sky130_stdcells/inv_1.sym} 1020 0 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 0 0 0 {name=l84 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1060 0 0 1 {name=l85 sig_type=std_logic lab=CLEARB}
T {RST clears Y} 990 30 0 0 0.2 0.2 {}
