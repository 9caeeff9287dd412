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
  is a copy of the tail's size, and tests/test_bench_replicas.py checks it
  against the schematic.
- OTA1's in-band noise was 30 to 38 uV rms (noise bench, estimate from
  ``.noise``), mostly flicker and thermal noise of the folding sinks, whose gm
  was 3.6 times the pair's.  The pair now runs in weak inversion (gm/Id near
  16), the sinks are long (L=12) fixed-bias devices from a local diode, a
  small device at the bias cell's density takes the CMFB control, and a
  1.8 pF output load sets the phase-2 bandwidth near 7 MHz.  OTA1 reads 10.6
  to 13.2 uV rms at every corner and draws 61 uA.
- In a first version of that redesign the CMFB-controlled devices were made
  long (L=8) to cut their flicker.  That put more gate on the CMFB node while
  cutting their gm 4.5 times, so the int1 common-mode loop fell from 12.8 to
  1.6 MHz and OTA1's output common mode sat 21 to 31 mV high at VALID (tt).
  Small devices at the bias density next to the long fixed sinks fixed it.
- A differential output load alone gave the noise bandwidth but no
  common-mode capacitance, and the clock edge at which VALID is sampled
  kicked OTA1's output common mode by -20 mV.  Half of the load now goes to
  ground, which brings the kick to -3 mV at tt.
- OTA2 had no grounded output load, so the same clock edge moved its
  output common mode by 10 to 25 mV under the six mismatch samples at tt,
  against the 25 mV aim.  A 0.3 pF grounded capacitor on each output brings
  it within 3 to 8 mV of VDD/2 (datavalid bench, 6 samples, tt).

- A 1e12 H DC closure threw the summing node to 4.7 V in a transient check.
  Transient checks use a 1 Gohm closure; the AC bench keeps the inductor.
- OTA2's input pair was first drawn at half width (42.5 um² a device).  It is
  85 um² as in OTA1, for the lvt's larger mismatch.
- The noise bench's roll-off check stopped every OTA1 pair wider than about
  130 um (schematic, noise bench): its sweeps ended at 10 GHz, where the
  pair's body-resistor noise, coupled through its gate-to-body capacitance,
  was still nearly flat, and the tail estimated above the data passed 1 %
  of the total (0.99 % at W=120 and 1.21 % at W=140, L=3, ss_cold).  The
  sweeps now end at 100 GHz, where that noise has fallen 20 times; the tail
  is 0.05 %, and the figures of the 250 um² pair are unchanged to three
  digits.
- With the pair at 500 um², the CMFB-controlled part was also made L=4
  (W=18, at the width that keeps the output common mode) to cut its
  mismatch and flicker.  Its gate halved int1's common-mode loop (2.65 to
  1.34 MHz, stability bench, tt) and left OTA1's output common mode 27 mV
  from VDD/2 at VALID in one of six mismatch samples at tt (datavalid
  bench), over the 25 mV row.  The part stays at L=2.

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
- Up to 2.08 V appeared across a bootstrap device against a 1.62 to 1.98 V
  supply, 2.01 V of it across the discharge cascode at 1.62 V.  Its gate sat
  at VDD, so it began to pull the boosted gate down only once the node below
  it had fallen to VDD minus Vt, with the gate still near VIN + 0.9 VDD.  Its
  gate is now driven from the boost capacitor's top, a cascode gated by VDD
  shields the precharge devices, the precharge devices are short, so the
  gate is precharged from VDD and not from the boost capacitor, and the
  top-plate clamp is wider.  The worst device reads 1.016 to 1.035 times VDD
  at the P1D rise, from the charge that the clock edge couples onto the boost
  capacitor, and the P1D drivers themselves overshoot the rails by 18 to
  32 mV at ss_cold.
- At the P1D rise PGATE of tabis_sw1 rose over VDD through 1.7 fF of P1D
  wiring and the overlaps of MU and MK while MU held it, and CTOP rose with
  the charge that PGATE dumps on CBOT (1.0117 times VDD at tt with the
  settle bench's input step left out).  A 20 fF capacitor from PGATE to VDD
  kept PGATE from following CBOT in phase 1 (1.154 times VDD, schematic,
  tt).  One from PGATE to CBOT brought the P1D-rise part to 1.0088.  MK
  gated by P1 brought it to 1.0039 but drained the boost capacitors during
  the 3.5 ns lag between P1 and P1D, which cut the gate drive by 0.13 V in
  sw1 and 0.37 V in sw2.  A weaker P1D driver (1.0087), 5 kohm in series
  with P1D (1.0102) and a wider MU (1.0066, but 1.0118 in sw2) helped too
  little.  None is kept (settle bench, tt, int1 extracted, 2026-12-24), and
  the stress row stays open.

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

- At the ff, 1.98 V, -40 C crossings the stability bench's operating point
  failed (singular matrix at a CMFB1 node after gmin and source stepping),
  with the 250 um² pair as with the 500 um² one; it converged at -30 C.
  The deck now puts 10 Tohm from every node to ground (``rshunt``), which
  leaves the four corners' phase margins unchanged to 0.001 degree.  KLU
  also solved it but lost the AC measures at ss_hot and ff_hot.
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
- A relative tolerance of 2e-3 with a 10 ns maximum step cut the Newton
  iterations of a 24-clock mean run at tt by 1.6 times (37,400 against
  59,600), but the 288-clock mean run at tt then lost a decision: DOUT
  disagreed with the DAC's decision at clock 56 and the corrected mean was
  0.78 % FS off, where the same netlists at the default 1e-3 and a 5 ns
  step kept every decision (-0.0027 % FS).  The decks keep the default.
- In a 30-seed mismatch run of the mean bench at tt, samples 21, 23 and 26
  lost four decisions in all (DOUT against the decision the DAC used), at
  the 5 ns step and ``chgtol=1e-15``.  A first rerun without signoff's
  start-up file (``ngbehavior=hsa``) simulated a different circuit and kept
  every decision, which wrongly pointed at the time steps alone.  The
  same decks rerun with that file reproduce the original runs exactly, with
  the decision nodes saved.  In every loss Y moved 2.5 ns after P1 fell,
  with Q, P1 and CLEARB steady: the solver took a 1 ns step and then a
  0.22 ns step into the next edge, where the clock before took steps of
  0.8, 0.5 and 0.3 ns, and the kit latch's hold loop came out in its other
  state.  The DAC used the flipped Y until P1 rose again.  The kit cell's
  netlist has no junction areas, so its stored node is too small for the
  step control even at ``chgtol=1e-15``.  The phase-1 latch is now built of
  the comparator's own transistors, with their junction areas and 1 fF of
  wire on each stored node.  The 30-seed run at tt on the same options
  (``make mismatch MISMATCH_CORNERS=tt``) then kept every decision.
- With that latch the quarter, mean and tone decks were tried at the
  default charge tolerance, a 10 ns maximum step and ``xtrtol=14``.  On 24
  clocks of the mean deck at tt the Newton iterations fell from 59,200 to
  29,500, the 640-clock tone run and six mean samples kept every decision
  at 1.35 to 1.45 CPU-s a clock with every core busy (2.8 to 3.1 before),
  and the six samples read the same corrected means within 0.0012 % FS as
  at the old options.  In a 30-seed run at tt, stopped after 12 samples,
  sample 10 lost a decision at clock 5: in one 0.32 ns step just after a
  0.4 ns step across the P1D fall, the StrongARM's outputs, the NOR latch
  and the phase-1 latch all changed state, with the comparator's inputs
  moving smoothly and the phase-1 latch closed.  That is a Newton solution
  landing in the other state of the whole chain, so the decks keep
  ``chgtol=1e-15``, the 5 ns step and the default truncation tolerance.
  Device bypass cut a further 10 % and was not tried in long runs,
  because it once flipped a flop.
- On a machine of the same kind about twice as slow, the 300 us quarter
  and mean runs reached their 30-minute limit and the tone run passed 57
  CPU-minutes without finishing.  Profiling 30 clocks of the mean deck at tt showed two thirds of the
  accepted time points in steps under 1 ns, in the gate events that follow
  each CLK edge, and 4.6 Newton iterations a point.  Trapezoidal
  integration at the same charge and truncation tolerances took 2.5 times
  longer steps across those events and halved the iterations (75,800 to
  38,900 with a 20 ns step limit); each int1 step moved by 5.1 uV rms
  (11.9 uV at most) against the Gear run, and every decision stayed.  A
  20 ns limit alone saved 11 %, twice the truncation tolerance 25 %, and
  device bypass moved the int1 steps by 200 uV rms.  The quarter, mean and
  tone decks now use trapezoidal integration with a 20 ns step limit
  (0.91 to 0.93 CPU-s a clock against 1.95 to 1.98 for six mean samples at
  tt side by side); the 30-seed run at tt that judges a loss of state is
  in the README.
- The supply-current average resampled the branch current on a uniform
  grid whose step divided the clock period, so every clock was read at
  the same phases and the edge spikes were missed or overweighted (43 nA
  at ff_hot in the first sign-off run).  The average now integrates on the
  simulator's own time points between two CLK rises, and the pd deck at
  ff_hot reads 88 nA.
- With the real integrators in place of 250 fF on each phase, the first
  DAC-select figure (P2D falling to any select change) read -0.07 ns at tt,
  because P2D turns the selects off through one gate and the turn-off
  starts before P2D crosses half supply.  That turn-off is the intended
  gating, so the figure measured a gate delay and not the hazard, which is
  a new decision reaching a select that is still on.  The figure now runs
  from every select being off to the first move of the decision, 9.2 to
  34.7 ns over the corners.
- The command decks of the quarter and model benches missed the
  sequencer's kit cells, which the sign-off netlist of a command bench does
  not carry.  The decks include the kit's cell library after that netlist.
- The noise referral took the Cs1 top-plate stray as 9 fF where the
  extraction has 46.7 fF, so OTA1's figures read 7 % low.  The noise bench
  now reads Cs1 and its stray from int1's extracted netlist.

Model and characterisation
--------------------------

- The first DC sweep of OTA1 ran in its whole phase-2 network.  Under
  signoff's start-up file (``ngbehavior=hsa``) every point after the tenth
  failed its operating point on the switched network's floating nodes,
  while the same deck passed without that file.  At DC the capacitors are
  open, so the sweep now runs each OTA alone with its bias and the CM
  closure, and starts at zero so that each point starts from its
  neighbour's solution.
- With the static form c2·g(v_end) - c1·g(v_start) + c3·step + k the fit
  left 35 uV rms at tt, against 241 uV of error, and tighter tolerances did
  not move it.  Trying one more term at a time showed that the held output
  follows the input being sampled for the next clock (-46 uV/V), through
  the extracted coupling onto the summing node.  That charge leaves with
  the next transfer, so it is fitted and kept out of the model's state,
  and a term in the decision (the DAC's own charge error, 4.7 uV) joined
  the form.  The residual fell to 3.1 uV.
- A run at ten times tighter tolerances (``reltol=1e-4 vntol=1e-7``, tt,
  2026-12-24, outside CI) took 210 CPU-s for the transient against 87 s,
  moved the static residual from 3.1 to 1.35 uV and c1 and c2 from
  1.744 and 2.018 to 1.880 and 2.143 (c2 - c1 0.274 and 0.263), and moved
  the model's int1 step by at most 6.8 uV (3.5 uV rms) over the whole
  schedule's range.  The dynamic fit did not change (0.27 uV residual).
- The model's first spectrum left the bins under the tone and the
  harmonics out of the noise, which read a white input noise 1.7 dB low.
  The noise under them is now the mean of the nearest noise bins.  The
  seven DC bins (to 94 Hz) stay out; they hold about a third of OTA1's
  flicker power from 16 Hz, which is 0.1 dB of SNDR at OTA1's level.
- The quarter bench's first model part failed at tt on two counts.  Its
  characterisation decks ran in the bench's run folder while their results
  were read from its model folder, and with a DC input the step fixes the
  decision and the feedthrough term is zero, so the full static fit was
  singular and returned cancelling coefficients (c3 = -144) on which the
  model's fixed-point step did not settle.  The decks now run in the folder
  that is read, and a DC input is fitted without the decision and
  feedthrough terms.  The model part was rerun on the same transistor
  record: 0.003 % FS of mean difference and 7.6 uV rms of int1 step.

Layout
------

- The first capacitor array failed ``capm.2b_a``, ``capm.11`` and ``m3.3d``:
  it dropped each top plate to metal3 0.35 um from its bottom plate, but
  other metal3 must keep 1.2 um from a bottom plate and 1.34 um from the
  capacitor layer.  Both plates now leave on metal4 and reach metal3 1.5 um
  below the plate, and the units are 2 um apart.
- LVS first read W=42 for W=44 nf=6, because Tcl divided 44 by 6 as
  integers.  Widths are divided as doubles.
- A script procedure named ``snap`` replaced Magic's own command, which the
  device generators call.  It is named ``on_grid``.
- After OTA1 stopped using VBNC, that port had no shape and LVS failed on a
  missing label.  Every port now gets a pin of at least 0.24 um².
- A failed script run left the old GDS in place, so the checks judged a
  stale layout.  The make rule deletes the GDS before Magic runs.
- The first extracted int1 settled to 0.63 to 0.93 % against 0.04 % on the
  schematic.  Every trunk ran on the left and channel tracks were ordered by
  first pin, so the summing nodes and the Cs1 top plates ran beside clocks
  and beside their own outputs.  P2 coupled 4.6 fF into X1P and 0.4 fF into
  X1N, which put 3.5 mV on v1 at every phase-1 edge, P1 coupled 3.7 fF into
  T1P and 0.5 fF into T1N, and 36 fF of X1-O1 wiring against 8 fF of T1-B1
  wiring lowered Cs1/Cf1 by about 0.2 %.  The right half of every row is
  now drawn mirrored, P trunks run on the left and N trunks on the right,
  and every X1 and T1 track runs between VSS tracks.  Clock couplings onto
  X1 and T1 match within 0.05 fF, and the extracted int1 settles to 0.040 %
  at tt.
- The mirrored layout put CMC beside RST and VBN and left the CMFB's
  switched nodes beside P1 and P2B (4.5 to 4.7 fF each).  Its refresh
  capacitors are about 50 fF, so that charge moved OTA1's output common
  mode about 90 mV above VDD/2 after reset (datavalid bench, tt, 68 mV at
  VALID).  The CMFB's nodes and CMC are now routed like X1 and T1, between
  VSS tracks and VSS trunk columns, clock tracks run next to the device
  rows, and the CMFB devices put their island pin farthest from the gate.
  Every clock coupling onto those nodes is 0.75 fF or less and the error
  at VALID is 1.7 mV at tt.
- With int1 extracted, its bootstrap devices saw up to 2.10 V at ff_hot
  (1.061 times VDD), against 1.016 to 1.035 on the schematic.  The clock
  trunks and tracks ran side by side at a 0.9 um pitch, so P1D coupled
  25.7 fF into P1DB and kicked it 120 mV above VDD just before P1D rose,
  and P1 coupled 24 fF into OTA1's VBN.  Every clock trunk and track now
  runs between VSS shields, and the largest clock-to-clock coupling is
  0.7 fF (396 fF summed over all clock pairs before, 111 fF after).  The
  worst device then read 1.024 to 1.036, from int1's PULL node, which rose
  47 to 58 mV above VDD after P1D fell through 6 fF from PGATE and CTOP.
  The PULL tracks are shielded like the summing nodes, which brings the
  worst device to 1.012 to 1.019 (settle bench, four corners, int1
  extracted, CI run), now mostly at the bench's input step.
- The resized OTA1's first tail fingers (39.6 um wide) failed ``LU.3``,
  the distance from p-diffusion to the nearest n-tap.  Fingers under about
  28 um keep it.
- A redraw of int1 (a shorter layout script, antenna diodes under the clock
  and reset pins, dummy gates on their bodies with the dummies in OTA1's
  schematic, common-centroid sinks and turned fingers' areas kept on their
  nets) passed DRC, LVS and the int1 configuration, but the whole CI run
  on it failed in two ways.  With the dummies in OTA1's schematic the
  operating point of the noise and stability decks failed at tt, gmin and
  source stepping included, and a 1 pS shunt on every node
  (``rshunt=1e12``) cured both in trial runs.  The model bench's fitted
  c2 - c1 moved from 0.274 to 0.253 at tt and from 0.282 to 0.264 at
  ff_hot against 0.272 from the extraction, outside its 5 % check; the
  earlier finger merge on the redraw left it at 0.257, and the schematic
  DC sweep of OTA1 is the same with and without the dummies, so the cause
  lies in the redrawn cell and is not found.  The redraw is not part of
  the design, and its repairs stand in signoff/pending.
