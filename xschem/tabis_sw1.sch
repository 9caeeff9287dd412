v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -800 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -880 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -860 0 0 {name=p3 lab=INP}
C {iopin.sym} -800 -840 0 0 {name=p4 lab=INN}
C {iopin.sym} -800 -820 0 0 {name=p5 lab=VREFP}
C {iopin.sym} -800 -800 0 0 {name=p6 lab=VREFN}
C {iopin.sym} -800 -780 0 0 {name=p7 lab=VCM}
C {iopin.sym} -800 -760 0 0 {name=p8 lab=B1P}
C {iopin.sym} -800 -740 0 0 {name=p9 lab=B1N}
C {iopin.sym} -800 -720 0 0 {name=p10 lab=T1P}
C {iopin.sym} -800 -700 0 0 {name=p11 lab=T1N}
C {iopin.sym} -800 -680 0 0 {name=p12 lab=X1P}
C {iopin.sym} -800 -660 0 0 {name=p13 lab=X1N}
C {iopin.sym} -800 -640 0 0 {name=p14 lab=O1P}
C {iopin.sym} -800 -620 0 0 {name=p15 lab=O1N}
C {iopin.sym} -800 -600 0 0 {name=p16 lab=P1}
C {iopin.sym} -800 -580 0 0 {name=p17 lab=P1B}
C {iopin.sym} -800 -560 0 0 {name=p18 lab=P1D}
C {iopin.sym} -800 -540 0 0 {name=p19 lab=P1DB}
C {iopin.sym} -800 -520 0 0 {name=p20 lab=P2}
C {iopin.sym} -800 -500 0 0 {name=p21 lab=P2B}
C {iopin.sym} -800 -480 0 0 {name=p22 lab=DPP_B}
C {iopin.sym} -800 -460 0 0 {name=p23 lab=DPN}
C {iopin.sym} -800 -440 0 0 {name=p24 lab=DNP_B}
C {iopin.sym} -800 -420 0 0 {name=p25 lab=DNN}
C {iopin.sym} -800 -400 0 0 {name=p26 lab=RST}
C {iopin.sym} -800 -380 0 0 {name=p27 lab=RSTB}
T {P1B and P2B have no load here:
every P1 and P2 switch is an nfet at VREFN} -800 -340 0 0 0.2 0.2 {}
T {BOOTSTRAPPED INPUT SWITCH, P HALF} -40 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MCP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=CTOPP}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=BOOSTP}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=CTOPP}
T {charges CB to VDD out of phase
n-well on CTOP, off once BOOST > VDD;
W=2 holds CTOP at VDD as P1D rises} -60 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MPP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l5 lab=BOOSTP}
C {lab_pin.sym} 380 -600 0 0 {name=l6 lab=PGATEP}
C {lab_pin.sym} 420 -570 0 1 {name=l7 lab=CTOPP}
C {lab_pin.sym} 420 -600 0 1 {name=l8 lab=CTOPP}
T {CTOP onto BOOST in phase, n-well on CTOP
L=0.5 because at L=0.15 it leaks
96 nA at ff_hot with VDD across it} 340 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MUP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l10 lab=P1D}
C {lab_pin.sym} 820 -570 0 1 {name=l11 lab=PGATEP}
C {lab_pin.sym} 820 -600 0 1 {name=l12 lab=VDD}
T {holds MP off out of phase} 740 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=CBP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -370 0 1 {name=l13 lab=CTOPP}
C {lab_pin.sym} 0 -310 0 1 {name=l14 lab=CBOTP}
T {boost cap, about 200 fF against
about 18 fF on BOOST: Vgs near 0.91 VDD} -60 -295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=MDP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l15 lab=BOOSTP}
C {lab_pin.sym} 380 -340 0 0 {name=l16 lab=PGATEP}
C {lab_pin.sym} 420 -310 0 1 {name=l17 lab=CBOTP}
C {lab_pin.sym} 420 -340 0 1 {name=l18 lab=VSS}
T {CBOT follows BOOST to VSS out of phase
off in phase as PGATE = CBOT} 340 -295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -340 0 0 {name=MKP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l19 lab=PGATEP}
C {lab_pin.sym} 780 -340 0 0 {name=l20 lab=P1D}
C {lab_pin.sym} 820 -310 0 1 {name=l21 lab=CBOTP}
C {lab_pin.sym} 820 -340 0 1 {name=l22 lab=VSS}
T {turns MP on; lvt so PGATE follows
CBOT up to 1.49 V and MP Vsg stays VDD;
L=0.5 slows the charge PGATE dumps on CBOT} 740 -295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -340 0 0 {name=MTP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=l23 lab=INP}
C {lab_pin.sym} 1180 -340 0 0 {name=l24 lab=BOOSTP}
C {lab_pin.sym} 1220 -310 0 1 {name=l25 lab=CBOTP}
C {lab_pin.sym} 1220 -340 0 1 {name=l26 lab=VSS}
T {input onto CBOT in phase} 1140 -295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MGP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l27 lab=BOOSTP}
C {lab_pin.sym} 380 -80 0 0 {name=l28 lab=CTOPP}
C {lab_pin.sym} 420 -50 0 1 {name=l29 lab=GFOOTP}
C {lab_pin.sym} 420 -80 0 1 {name=l30 lab=VSS}
T {discharges BOOST; gate on CTOP, so it
turns on with BOOST still at VIN + VDD
and sees about Vgs rather than VIN + Vtn} 340 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MHP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -20 -80 0 0 {name=l32 lab=P1DB}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=PULLP}
C {lab_pin.sym} 20 -80 0 1 {name=l34 lab=VDD}
T {PULL to VDD in phase; short and wide,
so BOOST is precharged from VDD through
ME and MG before it draws on CB} -60 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 180 0 0 {name=CGP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l901 lab=GFOOTP}
C {lab_pin.sym} 580 180 0 0 {name=l902 lab=VDD}
C {lab_pin.sym} 620 210 0 1 {name=l903 lab=PULLP}
C {lab_pin.sym} 620 180 0 1 {name=l904 lab=VSS}
T {cascode, gate at VDD: GFOOT floats near
BOOST - Vtn in phase, so MF and MH
see at most VDD} 540 225 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 150 0 1 {name=l35 lab=PULLP}
C {lab_pin.sym} 400 210 0 1 {name=l36 lab=VSS}
T {about 25 fF on PULL: absorbs the channel
charge of MH and MF, which would lift
PULL above VDD as P1DB rises} 340 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MFP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l37 lab=PULLP}
C {lab_pin.sym} 780 -80 0 0 {name=l38 lab=P1DB}
C {lab_pin.sym} 820 -50 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l40 lab=VSS}
T {pulls PULL, GFOOT and BOOST to VSS on P1DB,
after P1D has sent PGATE to VDD, so MS
opens first and CBOT follows} 740 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -80 0 0 {name=MSP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l41 lab=INP}
C {lab_pin.sym} 1180 -80 0 0 {name=l42 lab=BOOSTP}
C {lab_pin.sym} 1220 -50 0 1 {name=l43 lab=B1P}
C {lab_pin.sym} 1220 -80 0 1 {name=l44 lab=VSS}
T {input switch, 220 to 365 ohm over
inputs and corners, 0.2 ns with Cs1} 1140 -35 0 0 0.15 0.15 {}
C {capa.sym} 1600 -600 0 0 {name=CwP1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -630 0 1 {name=l45 lab=BOOSTP}
C {lab_pin.sym} 1600 -570 0 1 {name=l46 lab=VSS}
T {est. wire, boosted gate route} 1610 -560 0 0 0.15 0.15 {}
C {capa.sym} 1600 -340 0 0 {name=CwP2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -370 0 1 {name=l47 lab=CTOPP}
C {lab_pin.sym} 1600 -310 0 1 {name=l48 lab=VSS}
T {est. wire, route and
n-well of MC, MP} 1610 -300 0 0 0.15 0.15 {}
C {capa.sym} 1600 -80 0 0 {name=CwP3 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -110 0 1 {name=l49 lab=CBOTP}
C {lab_pin.sym} 1600 -50 0 1 {name=l50 lab=VSS}
T {est. wire, route and
met3 plate to substrate} 1610 -40 0 0 0.15 0.15 {}
T {DAC, TOP PLATE AND RESET, P HALF} 1960 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -600 0 0 {name=MRPP L=0.35 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l51 lab=B1P}
C {lab_pin.sym} 1980 -600 0 0 {name=l52 lab=DPP_B}
C {lab_pin.sym} 2020 -570 0 1 {name=l53 lab=VREFP}
C {lab_pin.sym} 2020 -600 0 1 {name=l54 lab=VDD}
T {DAC to VREFP, 0.95 to 1.4 kohm;
with MTX 1 ns on Cs1 against
the 12 ns of OTA1} 1940 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -340 0 0 {name=MRNP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l55 lab=B1P}
C {lab_pin.sym} 1980 -340 0 0 {name=l56 lab=DPN}
C {lab_pin.sym} 2020 -310 0 1 {name=l57 lab=VREFN}
C {lab_pin.sym} 2020 -340 0 1 {name=l58 lab=VSS}
T {DAC to VREFN, 0.6 to 0.93 kohm} 1940 -295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -600 0 0 {name=MTXP L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l59 lab=T1P}
C {lab_pin.sym} 2380 -600 0 0 {name=l60 lab=P2}
C {lab_pin.sym} 2420 -570 0 1 {name=l61 lab=X1P}
C {lab_pin.sym} 2420 -600 0 1 {name=l62 lab=VSS}
T {top plate to summing node,
0.4 to 0.6 kohm at VREFN} 2340 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -340 0 0 {name=MTRP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 1 {name=l63 lab=T1P}
C {lab_pin.sym} 2380 -340 0 0 {name=l64 lab=P1}
C {lab_pin.sym} 2420 -310 0 1 {name=l65 lab=VREFN}
C {lab_pin.sym} 2420 -340 0 1 {name=l66 lab=VSS}
T {top plate to VREFN, opens first;
its charge is the same on both halves} 2340 -295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -600 0 0 {name=MXRP L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l67 lab=X1P}
C {lab_pin.sym} 2780 -600 0 0 {name=l68 lab=RST}
C {lab_pin.sym} 2820 -570 0 1 {name=l69 lab=VREFN}
C {lab_pin.sym} 2820 -600 0 1 {name=l70 lab=VSS}
T {summing node to VREFN in reset} 2740 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -340 0 0 {name=MORPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 1 {name=l71 lab=O1P}
C {lab_pin.sym} 2780 -340 0 0 {name=l72 lab=RST}
C {lab_pin.sym} 2820 -310 0 1 {name=l73 lab=VCM}
C {lab_pin.sym} 2820 -340 0 1 {name=l74 lab=VSS}
T {output to VCM in reset, up to 20 kohm
at ss_cold, 40 ns on Cf1 in a 4-clock reset} 2740 -295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -340 0 0 {name=MORPP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 1 {name=l75 lab=O1P}
C {lab_pin.sym} 2980 -340 0 0 {name=l76 lab=RSTB}
C {lab_pin.sym} 3020 -310 0 1 {name=l77 lab=VCM}
C {lab_pin.sym} 3020 -340 0 1 {name=l78 lab=VDD}
C {capa.sym} 3400 -600 0 0 {name=CwIP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3400 -630 0 1 {name=l79 lab=INP}
C {lab_pin.sym} 3400 -570 0 1 {name=l80 lab=VSS}
T {est. wire, input route} 3410 -560 0 0 0.15 0.15 {}
T {BOOTSTRAPPED INPUT SWITCH, N HALF} -40 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MCN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l81 lab=CTOPN}
C {lab_pin.sym} -20 500 0 0 {name=l82 lab=BOOSTN}
C {lab_pin.sym} 20 530 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l84 lab=CTOPN}
T {charges CB to VDD out of phase
n-well on CTOP, off once BOOST > VDD;
W=2 holds CTOP at VDD as P1D rises} -60 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MPN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l85 lab=BOOSTN}
C {lab_pin.sym} 380 500 0 0 {name=l86 lab=PGATEN}
C {lab_pin.sym} 420 530 0 1 {name=l87 lab=CTOPN}
C {lab_pin.sym} 420 500 0 1 {name=l88 lab=CTOPN}
T {CTOP onto BOOST in phase, n-well on CTOP
L=0.5 because at L=0.15 it leaks
96 nA at ff_hot with VDD across it} 340 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MUN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l90 lab=P1D}
C {lab_pin.sym} 820 530 0 1 {name=l91 lab=PGATEN}
C {lab_pin.sym} 820 500 0 1 {name=l92 lab=VDD}
T {holds MP off out of phase} 740 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 760 0 0 {name=CBN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 730 0 1 {name=l93 lab=CTOPN}
C {lab_pin.sym} 0 790 0 1 {name=l94 lab=CBOTN}
T {boost cap, about 200 fF against
about 18 fF on BOOST: Vgs near 0.91 VDD} -60 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=MDN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l95 lab=BOOSTN}
C {lab_pin.sym} 380 760 0 0 {name=l96 lab=PGATEN}
C {lab_pin.sym} 420 790 0 1 {name=l97 lab=CBOTN}
C {lab_pin.sym} 420 760 0 1 {name=l98 lab=VSS}
T {CBOT follows BOOST to VSS out of phase
off in phase as PGATE = CBOT} 340 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 760 0 0 {name=MKN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l99 lab=PGATEN}
C {lab_pin.sym} 780 760 0 0 {name=l100 lab=P1D}
C {lab_pin.sym} 820 790 0 1 {name=l101 lab=CBOTN}
C {lab_pin.sym} 820 760 0 1 {name=l102 lab=VSS}
T {turns MP on; lvt so PGATE follows
CBOT up to 1.49 V and MP Vsg stays VDD;
L=0.5 slows the charge PGATE dumps on CBOT} 740 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 760 0 0 {name=MTN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l103 lab=INN}
C {lab_pin.sym} 1180 760 0 0 {name=l104 lab=BOOSTN}
C {lab_pin.sym} 1220 790 0 1 {name=l105 lab=CBOTN}
C {lab_pin.sym} 1220 760 0 1 {name=l106 lab=VSS}
T {input onto CBOT in phase} 1140 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1020 0 0 {name=MGN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l107 lab=BOOSTN}
C {lab_pin.sym} 380 1020 0 0 {name=l108 lab=CTOPN}
C {lab_pin.sym} 420 1050 0 1 {name=l109 lab=GFOOTN}
C {lab_pin.sym} 420 1020 0 1 {name=l110 lab=VSS}
T {discharges BOOST; gate on CTOP, so it
turns on with BOOST still at VIN + VDD
and sees about Vgs rather than VIN + Vtn} 340 1065 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} -20 1020 0 0 {name=l112 lab=P1DB}
C {lab_pin.sym} 20 1050 0 1 {name=l113 lab=PULLN}
C {lab_pin.sym} 20 1020 0 1 {name=l114 lab=VDD}
T {PULL to VDD in phase; short and wide,
so BOOST is precharged from VDD through
ME and MG before it draws on CB} -60 1065 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1280 0 0 {name=CGN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 1 {name=l905 lab=GFOOTN}
C {lab_pin.sym} 580 1280 0 0 {name=l906 lab=VDD}
C {lab_pin.sym} 620 1310 0 1 {name=l907 lab=PULLN}
C {lab_pin.sym} 620 1280 0 1 {name=l908 lab=VSS}
T {cascode, gate at VDD: GFOOT floats near
BOOST - Vtn in phase, so MF and MH
see at most VDD} 540 1325 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1250 0 1 {name=l115 lab=PULLN}
C {lab_pin.sym} 400 1310 0 1 {name=l116 lab=VSS}
T {about 25 fF on PULL: absorbs the channel
charge of MH and MF, which would lift
PULL above VDD as P1DB rises} 340 1325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1020 0 0 {name=MFN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l117 lab=PULLN}
C {lab_pin.sym} 780 1020 0 0 {name=l118 lab=P1DB}
C {lab_pin.sym} 820 1050 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 1020 0 1 {name=l120 lab=VSS}
T {pulls PULL, GFOOT and BOOST to VSS on P1DB,
after P1D has sent PGATE to VDD, so MS
opens first and CBOT follows} 740 1065 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1020 0 0 {name=MSN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l121 lab=INN}
C {lab_pin.sym} 1180 1020 0 0 {name=l122 lab=BOOSTN}
C {lab_pin.sym} 1220 1050 0 1 {name=l123 lab=B1N}
C {lab_pin.sym} 1220 1020 0 1 {name=l124 lab=VSS}
T {input switch, 220 to 365 ohm over
inputs and corners, 0.2 ns with Cs1} 1140 1065 0 0 0.15 0.15 {}
C {capa.sym} 1600 500 0 0 {name=CwN1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 470 0 1 {name=l125 lab=BOOSTN}
C {lab_pin.sym} 1600 530 0 1 {name=l126 lab=VSS}
T {est. wire, boosted gate route} 1610 540 0 0 0.15 0.15 {}
C {capa.sym} 1600 760 0 0 {name=CwN2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 730 0 1 {name=l127 lab=CTOPN}
C {lab_pin.sym} 1600 790 0 1 {name=l128 lab=VSS}
T {est. wire, route and
n-well of MC, MP} 1610 800 0 0 0.15 0.15 {}
C {capa.sym} 1600 1020 0 0 {name=CwN3 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 990 0 1 {name=l129 lab=CBOTN}
C {lab_pin.sym} 1600 1050 0 1 {name=l130 lab=VSS}
T {est. wire, route and
met3 plate to substrate} 1610 1060 0 0 0.15 0.15 {}
T {DAC, TOP PLATE AND RESET, N HALF} 1960 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=MRPN L=0.35 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l131 lab=B1N}
C {lab_pin.sym} 1980 500 0 0 {name=l132 lab=DNP_B}
C {lab_pin.sym} 2020 530 0 1 {name=l133 lab=VREFP}
C {lab_pin.sym} 2020 500 0 1 {name=l134 lab=VDD}
T {DAC to VREFP, 0.95 to 1.4 kohm;
with MTX 1 ns on Cs1 against
the 12 ns of OTA1} 1940 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=MRNN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l135 lab=B1N}
C {lab_pin.sym} 1980 760 0 0 {name=l136 lab=DNN}
C {lab_pin.sym} 2020 790 0 1 {name=l137 lab=VREFN}
C {lab_pin.sym} 2020 760 0 1 {name=l138 lab=VSS}
T {DAC to VREFN, 0.6 to 0.93 kohm} 1940 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MTXN L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l139 lab=T1N}
C {lab_pin.sym} 2380 500 0 0 {name=l140 lab=P2}
C {lab_pin.sym} 2420 530 0 1 {name=l141 lab=X1N}
C {lab_pin.sym} 2420 500 0 1 {name=l142 lab=VSS}
T {top plate to summing node,
0.4 to 0.6 kohm at VREFN} 2340 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 760 0 0 {name=MTRN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 730 0 1 {name=l143 lab=T1N}
C {lab_pin.sym} 2380 760 0 0 {name=l144 lab=P1}
C {lab_pin.sym} 2420 790 0 1 {name=l145 lab=VREFN}
C {lab_pin.sym} 2420 760 0 1 {name=l146 lab=VSS}
T {top plate to VREFN, opens first;
its charge is the same on both halves} 2340 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=MXRN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l147 lab=X1N}
C {lab_pin.sym} 2780 500 0 0 {name=l148 lab=RST}
C {lab_pin.sym} 2820 530 0 1 {name=l149 lab=VREFN}
C {lab_pin.sym} 2820 500 0 1 {name=l150 lab=VSS}
T {summing node to VREFN in reset} 2740 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 760 0 0 {name=MORNN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l151 lab=O1N}
C {lab_pin.sym} 2780 760 0 0 {name=l152 lab=RST}
C {lab_pin.sym} 2820 790 0 1 {name=l153 lab=VCM}
C {lab_pin.sym} 2820 760 0 1 {name=l154 lab=VSS}
T {output to VCM in reset, up to 20 kohm
at ss_cold, 40 ns on Cf1 in a 4-clock reset} 2740 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 760 0 0 {name=MORNP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 730 0 1 {name=l155 lab=O1N}
C {lab_pin.sym} 2980 760 0 0 {name=l156 lab=RSTB}
C {lab_pin.sym} 3020 790 0 1 {name=l157 lab=VCM}
C {lab_pin.sym} 3020 760 0 1 {name=l158 lab=VDD}
C {capa.sym} 3400 500 0 0 {name=CwIN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3400 470 0 1 {name=l159 lab=INN}
C {lab_pin.sym} 3400 530 0 1 {name=l160 lab=VSS}
T {est. wire, input route} 3410 540 0 0 0.15 0.15 {}
T {CLOCK ROUTES} -40 1420 0 0 0.25 0.25 {}
C {capa.sym} 0 1500 0 0 {name=CwK1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 0 1 {name=l161 lab=P1}
C {lab_pin.sym} 0 1530 0 1 {name=l162 lab=VSS}
T {est. wire, P1 route} 10 1540 0 0 0.15 0.15 {}
C {capa.sym} 160 1500 0 0 {name=CwK2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 1470 0 1 {name=l163 lab=P1D}
C {lab_pin.sym} 160 1530 0 1 {name=l164 lab=VSS}
T {est. wire, P1D route} 170 1540 0 0 0.15 0.15 {}
C {capa.sym} 320 1500 0 0 {name=CwK3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1470 0 1 {name=l165 lab=P1DB}
C {lab_pin.sym} 320 1530 0 1 {name=l166 lab=VSS}
T {est. wire, P1DB route} 330 1540 0 0 0.15 0.15 {}
C {capa.sym} 480 1500 0 0 {name=CwK4 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 1470 0 1 {name=l167 lab=P2}
C {lab_pin.sym} 480 1530 0 1 {name=l168 lab=VSS}
T {est. wire, P2 route} 490 1540 0 0 0.15 0.15 {}
C {capa.sym} 640 1500 0 0 {name=CwK5 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1470 0 1 {name=l169 lab=DPP_B}
C {lab_pin.sym} 640 1530 0 1 {name=l170 lab=VSS}
T {est. wire, DPP_B route} 650 1540 0 0 0.15 0.15 {}
C {capa.sym} 800 1500 0 0 {name=CwK6 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1470 0 1 {name=l171 lab=DPN}
C {lab_pin.sym} 800 1530 0 1 {name=l172 lab=VSS}
T {est. wire, DPN route} 810 1540 0 0 0.15 0.15 {}
C {capa.sym} 960 1500 0 0 {name=CwK7 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1470 0 1 {name=l173 lab=DNP_B}
C {lab_pin.sym} 960 1530 0 1 {name=l174 lab=VSS}
T {est. wire, DNP_B route} 970 1540 0 0 0.15 0.15 {}
C {capa.sym} 1120 1500 0 0 {name=CwK8 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 1470 0 1 {name=l175 lab=DNN}
C {lab_pin.sym} 1120 1530 0 1 {name=l176 lab=VSS}
T {est. wire, DNN route} 1130 1540 0 0 0.15 0.15 {}
C {capa.sym} 1280 1500 0 0 {name=CwK9 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 1470 0 1 {name=l177 lab=RST}
C {lab_pin.sym} 1280 1530 0 1 {name=l178 lab=VSS}
T {est. wire, RST route} 1290 1540 0 0 0.15 0.15 {}
C {capa.sym} 1440 1500 0 0 {name=CwK10 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1470 0 1 {name=l179 lab=RSTB}
C {lab_pin.sym} 1440 1530 0 1 {name=l180 lab=VSS}
T {est. wire, RSTB route} 1450 1540 0 0 0.15 0.15 {}
