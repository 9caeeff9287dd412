* First integrator: switches, capacitor array, OTA1 and its CMFB
* X1P feeds the OTA's inverting input and Cf1 closes onto O1P, so v1 rises with INP.
.subckt tabis_int1 VDD VSS INP INN VREFP VREFN VCM O1P O1N VBP VBPC VBNC VBN
+ P1 P1B P1D P1DB P2 P2B DPP_B DPN DNP_B DNN RST RSTB
xsw VDD VSS INP INN VREFP VREFN VCM B1P B1N T1P T1N X1P X1N O1P O1N
+ P1 P1B P1D P1DB P2 P2B DPP_B DPN DNP_B DNN RST RSTB tabis_sw1
xcap VSS B1P T1P B1N T1N X1P O1P X1N O1N tabis_cap1
xota VDD VSS X1N X1P O1P O1N CMC VBP VBPC VBNC VBN tabis_ota1
xcmfb VDD VSS O1P O1N CMC VCM VBN P1 P1B P2 P2B RST RSTB tabis_cmfb1
.ends tabis_int1
