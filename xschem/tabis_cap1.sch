v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=B1P}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=T1P}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=B1N}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=T1N}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=X1P}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=O1P}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=X1N}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=O1N}
T {Cs1 P half: 4 x 125 fF = 0.5 pF, kT/C at 85 C with OTA noise} -300 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS1P1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=T1P}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=B1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 0 0 0 {name=CS1P2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=l3 lab=T1P}
C {lab_pin.sym} 60 30 0 0 {name=l4 lab=B1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=CS1P3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=T1P}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=B1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 0 0 0 {name=CS1P4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=T1P}
C {lab_pin.sym} 180 30 0 0 {name=l8 lab=B1P}
T {Cs1 N half: 4 units} -300 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=CS1N1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l9 lab=T1N}
C {lab_pin.sym} 0 190 0 0 {name=l10 lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 160 0 0 {name=CS1N2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 130 0 0 {name=l11 lab=T1N}
C {lab_pin.sym} 60 190 0 0 {name=l12 lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 160 0 0 {name=CS1N3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l13 lab=T1N}
C {lab_pin.sym} 120 190 0 0 {name=l14 lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 160 0 0 {name=CS1N4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 130 0 0 {name=l15 lab=T1N}
C {lab_pin.sym} 180 190 0 0 {name=l16 lab=B1N}
T {Cf1 P half: 16 units = 2.0 pF, a1 = Cs1/Cf1 = 0.25; capm (c0) on the summing node} -300 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=CF1P1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l17 lab=X1P}
C {lab_pin.sym} 0 350 0 0 {name=l18 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 320 0 0 {name=CF1P2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 290 0 0 {name=l19 lab=X1P}
C {lab_pin.sym} 60 350 0 0 {name=l20 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 320 0 0 {name=CF1P3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l21 lab=X1P}
C {lab_pin.sym} 120 350 0 0 {name=l22 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 320 0 0 {name=CF1P4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 290 0 0 {name=l23 lab=X1P}
C {lab_pin.sym} 180 350 0 0 {name=l24 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 320 0 0 {name=CF1P5 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l25 lab=X1P}
C {lab_pin.sym} 240 350 0 0 {name=l26 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 320 0 0 {name=CF1P6 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 290 0 0 {name=l27 lab=X1P}
C {lab_pin.sym} 300 350 0 0 {name=l28 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 320 0 0 {name=CF1P7 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l29 lab=X1P}
C {lab_pin.sym} 360 350 0 0 {name=l30 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 320 0 0 {name=CF1P8 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l31 lab=X1P}
C {lab_pin.sym} 420 350 0 0 {name=l32 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 320 0 0 {name=CF1P9 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l33 lab=X1P}
C {lab_pin.sym} 480 350 0 0 {name=l34 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 320 0 0 {name=CF1P10 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l35 lab=X1P}
C {lab_pin.sym} 540 350 0 0 {name=l36 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 320 0 0 {name=CF1P11 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l37 lab=X1P}
C {lab_pin.sym} 600 350 0 0 {name=l38 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 320 0 0 {name=CF1P12 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l39 lab=X1P}
C {lab_pin.sym} 660 350 0 0 {name=l40 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 320 0 0 {name=CF1P13 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l41 lab=X1P}
C {lab_pin.sym} 720 350 0 0 {name=l42 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 320 0 0 {name=CF1P14 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 290 0 0 {name=l43 lab=X1P}
C {lab_pin.sym} 780 350 0 0 {name=l44 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 320 0 0 {name=CF1P15 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l45 lab=X1P}
C {lab_pin.sym} 840 350 0 0 {name=l46 lab=O1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 320 0 0 {name=CF1P16 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l47 lab=X1P}
C {lab_pin.sym} 900 350 0 0 {name=l48 lab=O1P}
T {Cf1 N half: 16 units} -300 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=CF1N1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l49 lab=X1N}
C {lab_pin.sym} 0 510 0 0 {name=l50 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 480 0 0 {name=CF1N2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 450 0 0 {name=l51 lab=X1N}
C {lab_pin.sym} 60 510 0 0 {name=l52 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 480 0 0 {name=CF1N3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 450 0 0 {name=l53 lab=X1N}
C {lab_pin.sym} 120 510 0 0 {name=l54 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 480 0 0 {name=CF1N4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=l55 lab=X1N}
C {lab_pin.sym} 180 510 0 0 {name=l56 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 480 0 0 {name=CF1N5 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l57 lab=X1N}
C {lab_pin.sym} 240 510 0 0 {name=l58 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 480 0 0 {name=CF1N6 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 450 0 0 {name=l59 lab=X1N}
C {lab_pin.sym} 300 510 0 0 {name=l60 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 480 0 0 {name=CF1N7 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 450 0 0 {name=l61 lab=X1N}
C {lab_pin.sym} 360 510 0 0 {name=l62 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 480 0 0 {name=CF1N8 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l63 lab=X1N}
C {lab_pin.sym} 420 510 0 0 {name=l64 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 480 0 0 {name=CF1N9 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l65 lab=X1N}
C {lab_pin.sym} 480 510 0 0 {name=l66 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 480 0 0 {name=CF1N10 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l67 lab=X1N}
C {lab_pin.sym} 540 510 0 0 {name=l68 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 480 0 0 {name=CF1N11 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 450 0 0 {name=l69 lab=X1N}
C {lab_pin.sym} 600 510 0 0 {name=l70 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 480 0 0 {name=CF1N12 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=l71 lab=X1N}
C {lab_pin.sym} 660 510 0 0 {name=l72 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 480 0 0 {name=CF1N13 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l73 lab=X1N}
C {lab_pin.sym} 720 510 0 0 {name=l74 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 480 0 0 {name=CF1N14 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l75 lab=X1N}
C {lab_pin.sym} 780 510 0 0 {name=l76 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 480 0 0 {name=CF1N15 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 450 0 0 {name=l77 lab=X1N}
C {lab_pin.sym} 840 510 0 0 {name=l78 lab=O1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 480 0 0 {name=CF1N16 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 450 0 0 {name=l79 lab=X1N}
C {lab_pin.sym} 900 510 0 0 {name=l80 lab=O1N}
T {estimated wire and bottom-plate loads} -300 570 0 0 0.25 0.25 {}
C {capa.sym} 0 640 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 610 0 0 {name=l81 lab=B1P}
C {lab_pin.sym} 0 670 0 0 {name=l82 lab=VSS}
T {4 bottom plates + input route} 10 680 0 0 0.15 0.15 {}
C {capa.sym} 100 640 0 0 {name=Cw2 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 610 0 0 {name=l83 lab=B1N}
C {lab_pin.sym} 100 670 0 0 {name=l84 lab=VSS}
T {as B1P} 110 680 0 0 0.15 0.15 {}
C {capa.sym} 200 640 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 610 0 0 {name=l85 lab=T1P}
C {lab_pin.sym} 200 670 0 0 {name=l86 lab=VSS}
T {top-plate route} 210 680 0 0 0.15 0.15 {}
C {capa.sym} 300 640 0 0 {name=Cw4 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 610 0 0 {name=l87 lab=T1N}
C {lab_pin.sym} 300 670 0 0 {name=l88 lab=VSS}
T {as T1P} 310 680 0 0 0.15 0.15 {}
C {capa.sym} 400 640 0 0 {name=Cw5 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 610 0 0 {name=l89 lab=X1P}
C {lab_pin.sym} 400 670 0 0 {name=l90 lab=VSS}
T {route to OTA1 gate} 410 680 0 0 0.15 0.15 {}
C {capa.sym} 500 640 0 0 {name=Cw6 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 610 0 0 {name=l91 lab=X1N}
C {lab_pin.sym} 500 670 0 0 {name=l92 lab=VSS}
T {as X1P} 510 680 0 0 0.15 0.15 {}
C {capa.sym} 600 640 0 0 {name=Cw7 m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 610 0 0 {name=l93 lab=O1P}
C {lab_pin.sym} 600 670 0 0 {name=l94 lab=VSS}
T {16 bottom plates + output route} 610 680 0 0 0.15 0.15 {}
C {capa.sym} 700 640 0 0 {name=Cw8 m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 610 0 0 {name=l95 lab=O1N}
C {lab_pin.sym} 700 670 0 0 {name=l96 lab=VSS}
T {as O1P} 710 680 0 0 0.15 0.15 {}
