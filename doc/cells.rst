Cells and ports
===============

The macro is built from eleven leaf cells drawn in xschem (``xschem/``), two
integrator levels and a top level in plain SPICE (``spice/``), and the
sequencer in SystemVerilog (``rtl/``).  The build netlists every schematic to
``build/spice/CELL.spice`` and synthesises the sequencer to
``build/seq/tabis_seq.spice``.

Conventions
-----------

- Every logic signal swings from VSS to VDD.  A name ending in ``B`` or ``_B``
  is the complement, or a gate that is active low.
- ``p`` and ``n`` at the end of an analog net name the two halves.  The
  half fed from INP is the ``P`` half, and v1 = O1P - O1N rises with INP.
- Each summing node sits on the inverting side of its amplifier, so X1P
  drives the OTA's INN pin and Cf1 closes from X1P to O1P.
- The summing nodes and the top plates rest at VREFN (0.31 to 0.49 V), which
  is the input common mode of both pfet_01v8_lvt pairs.

Signals between cells
---------------------

=========  ==========  ===================================================
Signal     Driven by   Meaning
=========  ==========  ===================================================
CLKB       clkgen      CLK after the input buffer, to the two release
                       synchroniser flops
GCLK       clkgen      CLK behind the kit clock gate, to the sequencer
RUN        sequencer   synchronised release: opens the clock gate, enables
                       the phases and the strobe
RSTIN      sequencer   reset request, high for the first 4 gated clocks
RST, RSTB  clkgen      buffered reset to the switches, CMFB and comparator
P1, P1B    clkgen      phase 1 (CLK high, sampling), non-overlapping
P1D, P1DB  clkgen      phase 1 delayed, for the bottom-plate switches
P2, P2B    clkgen      phase 2 (CLK low, integration)
P2D, P2DB  clkgen      phase 2 delayed
STB        clkgen      comparator strobe, high = evaluate; rises after P2D
                       falls, low while RUN is low
Y, YB      comp        decision, Y = 1 when v2 > 0; changes only while P1
                       is high; 0 during reset
DPP_B      clkgen      gate of the P-half VREFP pfet, low = on
                       (NAND of P2D and Y)
DPN        clkgen      gate of the P-half VREFN nfet (P2D and YB)
DNP_B      clkgen      gate of the N-half VREFP pfet, low = on
                       (NAND of P2D and YB)
DNN        clkgen      gate of the N-half VREFN nfet (P2D and Y)
BIAS_EN    sequencer   bias on, rises as PD falls
VBP        bias        gate of every pfet current source (tails, loads)
VBPC       bias        gate of every pfet cascode
VBNC       bias        gate of every nfet cascode
VBN        bias        gate of the nfet folding sinks, and the CMFB
                       reference level
CMC1, CMC2 cmfb        common-mode control of each OTA
=========  ==========  ===================================================

With Y = 1 the P half of each DAC takes VREFP and the N half VREFN, which
subtracts 1 V of differential reference from v1 and v2.

Leaf cells
----------

Ports are listed in the order of the ``.subckt`` line.

============  ==============================================================
Cell          Ports
============  ==============================================================
tabis_bias    VDD VSS IBIAS EN VBP VBPC VBNC VBN
tabis_ota1    VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN
tabis_ota2    VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN
tabis_cmfb1   VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B RST RSTB
tabis_cmfb2   VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B RST RSTB
tabis_sw1     VDD VSS INP INN VREFP VREFN VCM B1P B1N T1P T1N X1P X1N
              O1P O1N P1 P1B P1D P1DB P2 P2B DPP_B DPN DNP_B DNN RST RSTB
tabis_cap1    VSS B1P T1P B1N T1N X1P O1P X1N O1N
tabis_sw2     VDD VSS V1P V1N VREFP VREFN VCM B2P B2N D2P D2N T2P T2N X2P
              X2N O2P O2N P1 P1B P1D P1DB P2 P2B P2D P2DB DPP_B DPN DNP_B
              DNN RST RSTB
tabis_cap2    VSS B2P T2P D2P B2N T2N D2N X2P O2P X2N O2N
tabis_comp    VDD VSS INP INN STB P1 RST Y YB
tabis_clkgen  VDD VSS CLK RUN RSTIN Y YB CLKB GCLK P1 P1B P1D P1DB P2 P2B
              P2D P2DB STB DPP_B DPN DNP_B DNN RST RSTB
============  ==============================================================

Switch network of int1 (P half; the N half mirrors it with INN, DNP_B, DNN):

- INP to B1P, bootstrapped nfet_01v8_lvt, on in P1D
- B1P to VREFP, pfet_01v8_lvt, gate DPP_B; B1P to VREFN, nfet, gate DPN
- T1P to VREFN, nfet, on in P1; T1P to X1P, nfet, on in P2
- X1P to VREFN, nfet, on in RST; O1P to VCM, lvt transmission gate, on in RST

Switch network of int2 (P half):

- V1P to B2P, bootstrapped nfet_01v8_lvt, on in P1D; B2P to VCM, lvt
  transmission gate, on in P2D
- D2P to VCM, lvt transmission gate, on in P1D; D2P to VREFP and VREFN as
  in int1 (DPP_B, DPN)
- T2P (top plate of Cs2 and Cd2) to VREFN in P1, to X2P in P2
- X2P to VREFN and O2P to VCM in RST

Capacitors (MIM unit 125 fF): Cs1 4 units B1P-T1P, Cf1 16 units X1P-O1P,
Cs2 2 units B2P-T2P, Cd2 1 unit D2P-T2P, Cf2 4 units X2P-O2P, each half.
