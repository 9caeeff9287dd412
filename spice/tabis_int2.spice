* Second integrator: samples v1 in phase 1, integrates v1 and the DAC in phase 2
.subckt tabis_int2 VDD VSS V1P V1N VREFP VREFN VCM O2P O2N VBP VBPC VBNC VBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DPP_B DPN DNP_B DNN RST RSTB
xsw VDD VSS V1P V1N VREFP VREFN VCM B2P B2N D2P D2N T2P T2N X2P X2N O2P O2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DPP_B DPN DNP_B DNN RST RSTB tabis_sw2
xcap VSS B2P T2P D2P B2N T2N D2N X2P O2P X2N O2N tabis_cap2
xota VDD VSS X2N X2P O2P O2N CMC VBP VBPC VBNC VBN tabis_ota2
xcmfb VDD VSS O2P O2N CMC VCM VBN P1 P1B P2 P2B RST RSTB tabis_cmfb2
.ends tabis_int2
