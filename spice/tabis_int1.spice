* First integrator: switches, capacitor array, OTA1 and its CMFB
* X1P feeds the OTA's inverting input and Cf1 closes onto O1P, so v1 rises with INP.
.subckt tabis_int1 VDD VSS INP INN VREFP VREFN VCM O1P O1N VBP VBPC VBNC VBN
+ P1 P1B P1D P1DB P2 P2B DPP_B DPN DNP_B DNN RST RSTB
xsw VDD VSS INP INN VREFP VREFN VCM B1P B1N T1P T1N X1P X1N O1P O1N
+ P1 P1B P1D P1DB P2 P2B DPP_B DPN DNP_B DNN RST RSTB tabis_sw1
xcap VSS B1P T1P B1N T1N X1P O1P X1N O1N tabis_cap1
xota VDD VSS X1N X1P O1P O1N CMC VBP VBPC VBNC VBN tabis_ota1
xcmfb VDD VSS O1P O1N CMC VCM VBN P1 P1B P2 P2B RST RSTB tabis_cmfb1
* Antenna diodes, 0.8 x 0.8 um: each clock and reset pin's metal3 trunk feeds only gates
XDP1 VSS P1 sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDP1B VSS P1B sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDP1D VSS P1D sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDP1DB VSS P1DB sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDP2 VSS P2 sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDP2B VSS P2B sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDDPP_B VSS DPP_B sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDDPN VSS DPN sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDRST VSS RST sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDRSTB VSS RSTB sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDDNP_B VSS DNP_B sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
XDDNN VSS DNN sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
.ends tabis_int1
