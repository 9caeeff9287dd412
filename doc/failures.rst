Design failures
===============

Each entry is a failure met while building TABIS, with its cause and the fix.

Amplifiers and bias
-------------------

- The first VBNC and VBPC diodes were narrow and strongly inverted, so they
  left 0.31 V on the folding sinks and 0.43 V on the loads, and OTA1's gain
  at the edge of its swing was 57 dB at tt.  They were resized.
- The same diodes drifted unlike the cascodes with temperature (load Vsd
  0.26 V cold against 0.35 V hot).  Moderate-inversion diodes (nfet W=1 L=2,
  pfet W=1 L=1) now track the cascode Vgs.
- With 20 uA and 30 uA folding branches OTA1 gave only 50 to 56 dB at the
  edge of its swing at ss_hot, because gm·ro is about 35 at 0.2 V per device
  and a longer L did not help.  The branches were cut to 12 uA and 22 uA and
  every current source and cascode made twice as wide (64 dB).  OTA1 draws
  45 uA in place of the 100 uA first planned.
- Widening the OTA pfets without the bias replicas broke the mirror ratios
  (40 dB gain).  Every width is now set from shared current densities.
- In ngspice ``let``, the characters ``<`` and ``>`` are redirections, which
  gave a wrong value and a stray file.  The benches use ``lt`` and ``gt``.
- An ``if`` on a missing vector is simply false, so a stability figure could
  pass silently.  The test is written as "operating point good", so a
  missing value fails.
- ``quit N`` returns 0 in batch mode.  A bad operating point now leaves the
  margins unprinted and raises an error instead.
- The bench's tail replica kept an old size after the tail was resized.  It
  is derived from the OTA's sizes again.
- A 1e12 H DC closure threw the summing node to 4.7 V in a transient check.
  Transient checks use a 1 Gohm closure; the AC bench keeps the inductor.
- OTA2's input pair was first drawn at half width (42.5 um² a device).  It is
  85 um² as in OTA1, for the lvt's larger mismatch.

Switches
--------

- The boost pass pfet at 2/0.15 leaked 96 nA per bootstrap at ff_hot in
  power-down, 0.39 uA over the four bootstraps.  At 0.42/0.5 it leaks about
  0.1 nA.
- In an 8-transistor bootstrap the gate was pulled down only to the bottom
  of the boost capacitor.  Once that pull-down was weakened the input switch
  stayed on through phase 2 at ss_cold (30 mV error).  A cascoded pull-down
  to VSS on P1DB fixed it.
- The pull-down cascode alone held Vds = Vin + Vtn, 1.75 V at ss_cold.  A
  pfet now holds its foot at VDD in phase.
- The cascode saw 2.4 V as P1DB rose, because its foot fell faster than its
  gate.  A weak foot device and a 25 fF foot capacitor bring it to 2.05 V
  for about 0.1 ns.
- About 80 ps of P1D/P1DB skew caused 0.12 V overshoots, reduced by a
  narrower gate-to-bottom device and a weak pass pfet.
- A 200 fF boost capacitor in sw2 drew about 0.2 pC from OTA1's output at
  each P1D.  It was halved to 100 fF.
- The switch bench first used a VCVS with a gain of 1e4 for the OTA, which
  stopped on "timestep too small" and added a false 0.1 mV error.  It uses a
  one-pole gm fixture with a gain of 1e6.
- Sampling error read at the end of P1D included the top-plate opening.  It
  is read when P1 opens, which is the sampling instant.

Comparator, clock generator and sequencer
-----------------------------------------

- With a strong tail and only parasitic capacitance, the comparator's
  integration phase lasted about 10 ps and all 27 decisions on 1 mV were
  wrong at a 1 ns step.  A 6 uA limiter and 20 fF on XP and XN slow it to a
  few ns, and the decisions are right from 0.01 ns to 1 ns steps.
- A long-channel tail gated by STB was kicked to 2.3 V at a 1.3 V common
  mode and flipped decisions.  The STB switch and the limiter are now
  separate devices, with the limiter's gate on VDD.
- A NAND latch on OA and OB loaded them by its stored state.  Inverters and
  a NOR latch follow now.
- The symmetric latch sat at mid-rail at the operating point and drew 75 uA
  in power-down.  RST clears it through a spare NOR input on each side.
- With the DAC select built as NAND and AND of P2D, the select margin was
  only 0.05 ns at ff_hot.  It is built from P2DB (1.2 to 3.1 ns).
- P1 could finish a GCLK pulse after RUN fell, because the clock gate holds
  while CLK is high.  RUN is an input of the P1 gate.
- With the default trapezoidal integration at a 1 ns step the sequencer
  missed an edge and later double-stepped.  The whole-circuit benches use
  Gear integration.  The same trapezoidal run also read one decision on DOUT
  that differed from the one the DAC used (+0.78% FS of mean error at tt),
  which the Gear run does not show.
- With ngspice's device bypass (``.option bypass=1``) the sequencer's VALID
  fell at 276 us and rose again 3.5 us later at ss_cold, because a flop's
  state was not re-evaluated.  The same run without bypass counts correctly.
  Bypass is off in every bench, which costs about 30% more CPU time.
- With a 10 ns maximum time step the clock gate dropped one GCLK pulse at
  282 us in mismatch sample 2 at tt, and the counter started again, so
  VALID fell for 8 clocks.  The same sample with a 5 ns maximum step keeps
  every pulse.
- With a 5 ns maximum step the phase-1 latch's output Y fell from 1 to 0
  about 9 ns after CLK fell, while its gate, data and reset were steady
  (tone bench at tt, 199.9 us, and the quarter bench at ss_cold).  A 2 ns
  step did not cure it.  The tone runs at tt with the decision nodes saved
  show the same event every time, 1 to 3 times in 640 clocks at either
  step: in the one time step (about 0.2 ns) in which P2D starts to rise, Y
  drops from 1.8 V to about 0.14 V while Q, P1 and CLEARB stay put, and the
  DAC then uses the flipped decision that DOUT did not show (clock 80 of
  the kit-cell run at 2 ns, 44.3 dB; clocks 319, 537 and 617 of the RTL
  run at 2 ns, 28.1 dB; clocks 527 and 626 at 5 ns, 30.8 dB).  A static
  latch cannot do that, so it is a solver effect.  The kit cell's internal
  nodes hold about 1 fF (its netlist has no junction areas), so they carry
  less charge than ngspice's default charge tolerance of 10 fC, the
  truncation-error control never shortens a step for them, and the Newton
  solve of a long step into the P2D edge lands the latch in its other
  state.  With ``chgtol=1e-15`` the same tone run at a 5 ns step kept every
  decision (0 disagreements, 60.9 dB, 2.04 CPU-s a clock with four runs on
  the machine).  Every whole-circuit bench now uses ``chgtol=1e-15`` at a
  5 ns maximum step, and counts the DOUT/DAC disagreements in every run.
- The same cause explains the two earlier losses of state in kit cells:
  a GCLK pulse dropped by the clock gate at a 10 ns step and a sequencer
  flop that flipped with device bypass.  Their charge is as small, and
  neither loss has been seen under ``chgtol=1e-15``.  The GCLK count and
  the VALID edge count of every whole-circuit run check for them.
- The phase delays first used res_xhigh_po, which loses its temperature
  coefficient in ngspice.  They use res_high_po, 6.6 times longer.
- Without ``read_liberty -lib`` Yosys failed ``check -assert``.  It also made
  one reset inverter per flop (fixed with ``opt`` after ``dfflibmap``) and
  picked lpflow cells, which are excluded now.

Benches
-------

- The stability bench's operating point did not converge once the real
  switch cells replaced kit devices held on (gmin and source stepping both
  failed).  ``.nodeset`` hints at the expected summing-node and output
  levels let it converge, with the same DC closure.
- The sequencer's RTL in d_cosim first counted twice as many GCLK edges
  as there were, so VALID rose after 4 clocks.  adc_bridge gives an unknown
  level between in_low and in_high, and Icarus takes both 0 to x and x to 1
  as rising edges.  in_low and in_high are now both VDD/2.
- With any XSPICE device in the deck ngspice cuts trtol from 7 to 1, which
  raised the time points of the mean deck from about 615 to 835 a clock.
  The decks with d_cosim set ``xtrtol=7``, since the bridges are digital
  only.
- The supply-current average resampled the branch current on a uniform
  grid whose step divided the clock period, so every clock was read at
  the same phases and the edge spikes were missed or overweighted (43 nA
  at ff_hot in the first sign-off run).  The average now integrates on the
  simulator's own time points between two CLK rises, and the pd deck at
  ff_hot reads 88 nA.
- The command decks of the quarter and model benches missed the
  sequencer's kit cells, which the sign-off netlist of a command bench does
  not carry.  The decks include the kit's cell library after that netlist.
