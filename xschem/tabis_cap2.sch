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
C {iopin.sym} -400 -380 0 0 {name=p2 lab=B2P}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=T2P}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=D2P}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=B2N}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=T2N}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=D2N}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=X2P}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=O2P}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=X2N}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=O2N}
T {Cs2 P half: 2 units = 0.25 pF, a2 = Cs2/Cf2 = 0.5} -300 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS2P1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=T2P}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=B2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 0 0 0 {name=CS2P2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=l3 lab=T2P}
C {lab_pin.sym} 60 30 0 0 {name=l4 lab=B2P}
T {Cs2 N half: 2 units} -300 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=CS2N1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=T2N}
C {lab_pin.sym} 0 190 0 0 {name=l6 lab=B2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 160 0 0 {name=CS2N2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 130 0 0 {name=l7 lab=T2N}
C {lab_pin.sym} 60 190 0 0 {name=l8 lab=B2N}
T {Cd2 P half: 1 unit = 0.125 pF, b2 = Cd2/Cf2 = 0.25} -300 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=CD2P1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l9 lab=T2P}
C {lab_pin.sym} 0 350 0 0 {name=l10 lab=D2P}
T {Cd2 N half: 1 unit} -300 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=CD2N1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l11 lab=T2N}
C {lab_pin.sym} 0 510 0 0 {name=l12 lab=D2N}
T {Cf2 P half: 4 units = 0.5 pF} -300 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=CF2P1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l13 lab=X2P}
C {lab_pin.sym} 0 670 0 0 {name=l14 lab=O2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 640 0 0 {name=CF2P2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 610 0 0 {name=l15 lab=X2P}
C {lab_pin.sym} 60 670 0 0 {name=l16 lab=O2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 640 0 0 {name=CF2P3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 610 0 0 {name=l17 lab=X2P}
C {lab_pin.sym} 120 670 0 0 {name=l18 lab=O2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 640 0 0 {name=CF2P4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 610 0 0 {name=l19 lab=X2P}
C {lab_pin.sym} 180 670 0 0 {name=l20 lab=O2P}
T {Cf2 N half: 4 units} -300 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CF2N1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l21 lab=X2N}
C {lab_pin.sym} 0 830 0 0 {name=l22 lab=O2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 800 0 0 {name=CF2N2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 770 0 0 {name=l23 lab=X2N}
C {lab_pin.sym} 60 830 0 0 {name=l24 lab=O2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 800 0 0 {name=CF2N3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l25 lab=X2N}
C {lab_pin.sym} 120 830 0 0 {name=l26 lab=O2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 800 0 0 {name=CF2N4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 770 0 0 {name=l27 lab=X2N}
C {lab_pin.sym} 180 830 0 0 {name=l28 lab=O2N}
T {estimated wire and bottom-plate loads} -300 890 0 0 0.25 0.25 {}
C {capa.sym} 0 960 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 930 0 0 {name=l29 lab=B2P}
C {lab_pin.sym} 0 990 0 0 {name=l30 lab=VSS}
T {2 bottom plates + route from int1} 10 1000 0 0 0.15 0.15 {}
C {capa.sym} 100 960 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 930 0 0 {name=l31 lab=B2N}
C {lab_pin.sym} 100 990 0 0 {name=l32 lab=VSS}
T {as B2P} 110 1000 0 0 0.15 0.15 {}
C {capa.sym} 200 960 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 930 0 0 {name=l33 lab=D2P}
C {lab_pin.sym} 200 990 0 0 {name=l34 lab=VSS}
T {1 bottom plate + DAC route} 210 1000 0 0 0.15 0.15 {}
C {capa.sym} 300 960 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 930 0 0 {name=l35 lab=D2N}
C {lab_pin.sym} 300 990 0 0 {name=l36 lab=VSS}
T {as D2P} 310 1000 0 0 0.15 0.15 {}
C {capa.sym} 400 960 0 0 {name=Cw5 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 930 0 0 {name=l37 lab=T2P}
C {lab_pin.sym} 400 990 0 0 {name=l38 lab=VSS}
T {top-plate route} 410 1000 0 0 0.15 0.15 {}
C {capa.sym} 500 960 0 0 {name=Cw6 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 930 0 0 {name=l39 lab=T2N}
C {lab_pin.sym} 500 990 0 0 {name=l40 lab=VSS}
T {as T2P} 510 1000 0 0 0.15 0.15 {}
C {capa.sym} 600 960 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 930 0 0 {name=l41 lab=X2P}
C {lab_pin.sym} 600 990 0 0 {name=l42 lab=VSS}
T {route to OTA2 gate} 610 1000 0 0 0.15 0.15 {}
C {capa.sym} 700 960 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 930 0 0 {name=l43 lab=X2N}
C {lab_pin.sym} 700 990 0 0 {name=l44 lab=VSS}
T {as X2P} 710 1000 0 0 0.15 0.15 {}
C {capa.sym} 800 960 0 0 {name=Cw9 m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 930 0 0 {name=l45 lab=O2P}
C {lab_pin.sym} 800 990 0 0 {name=l46 lab=VSS}
T {4 bottom plates + route to comparator} 810 1000 0 0 0.15 0.15 {}
C {capa.sym} 900 960 0 0 {name=Cw10 m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 930 0 0 {name=l47 lab=O2N}
C {lab_pin.sym} 900 990 0 0 {name=l48 lab=VSS}
T {as O2P} 910 1000 0 0 0.15 0.15 {}
