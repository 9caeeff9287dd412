* TABIS modulator top level
* The deck includes one view of tabis_seq: its kit cells or its RTL.
* tabis_int1 is a listed cell, so signoff supplies it, extracted from its layout.
.include tabis_int2.spice

.subckt tabis VDD VSS INP INN VREFP VREFN VCM IBIAS CLK PD DOUT VALID
xseq VDD VSS CLKB GCLK PD BIAS_EN RUN RSTQ VALIDQ tabis_seq
xclk VDD VSS CLK RUN RSTQ Y YB CLKB GCLK P1 P1B P1D P1DB P2 P2B P2D P2DB STB
+ DPP_B DPN DNP_B DNN RST RSTB tabis_clkgen
xbias VDD VSS IBIAS BIAS_EN VBP VBPC VBNC VBN tabis_bias

xint1 VDD VSS INP INN VREFP VREFN VCM O1P O1N VBP VBPC VBNC VBN
+ P1 P1B P1D P1DB P2 P2B DPP_B DPN DNP_B DNN RST RSTB tabis_int1
xint2 VDD VSS O1P O1N VREFP VREFN VCM O2P O2N VBP VBPC VBNC VBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DPP_B DPN DNP_B DNN RST RSTB tabis_int2
xcomp VDD VSS O2P O2N STB P1 RST Y YB tabis_comp

* OUTPUT DRIVERS
xdout Y VALIDQ VSS VSS VDD VDD DOUT sky130_fd_sc_hd__and2_2
xvalid VALIDQ VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2
.ends tabis
