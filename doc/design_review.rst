Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by reading the plan and the kit's model
and Liberty files, without simulation.  A second reading of the plan later
added cases 8 and 9.  The table keeps each finding, what was done about it and
the test or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - A standard pfet_01v8 pair has |Vth| near 1.15 V at ss_cold.  With its
       gates at VREFN the tail keeps only 0.07 to 0.16 V at 1.62 V and leaves
       saturation.
     - serious
     - Both input pairs are pfet_01v8_lvt of at least 85 um² each.  Tails
       and loads stay standard Vt.
     - The stability bench prints the tail Vsd margin and summing-node common
       mode beside each phase margin, at every corner.  Settle, quarter and
       stability rows at ss_cold.
   * - 2
     - With the strobe on the fall of P2 and the DAC select gated by P2D, a
       decision can reach the DAC while the top plate floats, and 10 to 20 fC
       leave the summing node at each toggle (ff_hot).
     - serious
     - The comparator is strobed after P2D falls, and the decision reaches the
       DAC through a latch transparent only in phase 1.
     - The clkgen bench prints ``select_margin_ns``, the time from P2D
       turning every DAC select off to the first move of the new decision,
       held positive by the ``dac_select_margin`` row at every corner (9.2 to
       34.7 ns).  Quarter row at ff_hot.
   * - 3
     - In phase 2 the summing nodes and the CMFB node see only capacitors, so
       a plain operating point leaves the outputs at a rail and a phase margin
       read there could pass falsely.
     - moderate
     - The stability bench closes the loop for DC through its probe and prints
       the operating point beside each margin.
     - Stability bench, every corner.
   * - 4
     - Resetting by shorting Cf parks the summing nodes at VCM, where the pair
       is off.  The input common mode recovers by 18% a clock, too slowly for
       VALID at ss_cold.
     - serious
     - Reset takes the summing nodes to VREFN and the outputs to VCM through
       separate switches, and the CMFB node to VBN.
     - The datavalid bench prints each OTA's input common mode at the VALID
       edge.  Datavalid rows.
   * - 5
     - A standard transmission gate does not conduct near mid-rail at ss_cold,
       so a quarter-scale input settles only in subthreshold with a sign set
       by the previous bit (0 to 3% FS of mean error).
     - serious
     - Bootstrapped lvt nfet switches on INP, INN and where Cs2 samples v1.
       lvt transmission gates on the VCM and CMFB nodes.
     - The settle bench prints the sampling error at mid and quarter scale
       after either decision.  Quarter row at ss_cold.
   * - 6
     - With CLK running in power-down, eight clocked flops add 0.28 uA at
       ff_hot and the macro reaches 1.03 uA.
     - moderate
     - Only the two release-synchroniser flops see CLK in power-down.  The rest
       of the sequencer and the phase generator sit behind a kit clock gate.
     - pd row at ff_hot with CLK running.
   * - 7
     - The plan's CPU time (270 CPU-minutes) did not fit CI on two cores, and
       a 648-clock tone run would pass the 30-minute run limit.
     - serious
     - Whole-circuit runs are kept at 2 CPU-s a clock or less.  The corner
       means share the quarter bench, mismatch takes 6 samples, the tone bench
       has a 60-minute limit, and faults aim at short benches.
     - Every whole-circuit bench prints ``cpu_s_per_clock``.  The README
       records the CI run's total time.
   * - 8
     - The SNDR model fits the end-of-phase error against the long-phase
       value, where static errors cancel, so gain compression and clipping of
       int1 near its peak swing fit as zero error and add no distortion.
     - serious
     - The model bench also fits the settled int1 step against the ideal
       a1 step as a polynomial in the output (``static_o0`` to ``static_o3``).
       The real-number model must use that fit in place of a constant finite
       gain.
     - Model bench, every corner (the fit).  The model's use of it is not
       built yet and stands in signoff/pending.
   * - 9
     - The SNDR sweep has no set tone frequency.  At 2 kHz the third harmonic
       lies at 6 kHz, out of band, so slewing distortion would not move the
       peak SNDR.
     - serious
     - The model's amplitude sweep must use a coherent tone near 500 Hz, so
       that the third, fifth and seventh harmonics fall in band and count.
     - Not built yet.  Stands in signoff/pending under the model's SNDR.

Review of the first cut
-----------------------

The first cut (the whole modulator on the schematic) was read again, block by
block, with short runs of single blocks at one corner.  Its cases are numbered
on from the plan's.  Cases marked open stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 10
     - OTA1's input-referred noise in band is about 22 uV rms of flicker and
       18 to 22 uV of sampled thermal noise at ss_cold, against 10 uV
       planned.  The folding sinks carry most of it.
     - serious
     - OTA1 redesigned: the pair in weak inversion (120/1), long fixed-bias
       sinks (L=12) with a small CMFB-controlled part, and a 1.8 pF output
       load that sets the phase-2 bandwidth near 7 MHz.  The noise bench
       refers OTA1 with Cs1 and its top-plate stray from int1's extraction
       ((524.8 + 46.7)/524.8 = 1.089, where a typed 9 fF gave 1.018), which
       puts OTA1 at 10.4 to 12.5 uV rms in band over the four corners with
       the 500 um² pair of case 11 (noise bench, schematic OTA1,
       2026-12-24).  At ss_cold the CMFB-controlled sinks MSCP/MSCN carry
       58 % of OTA1's in-band flicker and thermal power, the fixed sinks
       31 %, the loads 7 % and the pair 4 %; with the sampled thermal part
       the fixed sinks carry 39 %, MSCP/MSCN 38 %, the loads 11 % and the
       pair 10 %.
     - The noise bench prints OTA1's and OTA2's in-band noise at every
       corner, flicker, white and sampled thermal apart, as estimates from
       ``.noise``; the ``ota1_inband_noise`` row holds OTA1 at 15 uV.
   * - 11
     - OTA1's offset reaches the input one for one, and the sinks' and
       loads' mismatch is scaled up by their gm ratio to the pair.  Six
       samples give -0.58 to +0.83 % FS, which does not show the 1 % row
       with any confidence.
     - serious
     - The OTA1 redesign lowers the sinks' and loads' gm ratios to the pair
       to 1.36 for the fixed sinks, 0.34 for the CMFB-controlled part (1.70
       together) and 1.21 for the loads at ss_cold (1.35, 0.34 and 1.19 at
       tt, operating point of the noise deck), and enlarges every matched
       device.  Six samples give
       -0.28 to +0.19 % FS (mean -+ 3 sigma, tt) on the schematic and
       -0.54 to +0.36 % FS with int1 extracted.  The pair then went to
       250 um² and every pfet on VBP to L=4, which cut int1's offset sigma
       over 30 seeds from 0.170 to 0.123 % FS, and then to 500 um² once the
       noise bench's sweeps reached 100 GHz (0.094 % FS at tt and 0.095 at
       ss_cold, int1 alone, 30 seeds), which also lowered OTA1's in-band
       noise.  The CI run's six samples read -0.19 to +0.29 % FS, and
       ``make mismatch`` gives -0.23 to +0.23 % FS (mean -+ 3 sigma, 30
       seeds) at tt and at ss_cold with no decision lost.
     - The mean row (6 samples).  ``make mismatch`` runs 30 fixed seeds at
       tt and ss_cold outside CI (README).
   * - 12
     - No bench checked that DOUT is the decision the DAC used.  One
       disagreement in a 256-clock window moves the corrected mean by
       0.78 % FS.
     - serious
     - The quarter, mean, tone and datavalid benches infer the DAC's
       decision at every clock from int1's step and count the clocks at
       which DOUT differs, with the GCLK pulses lost or added and the VALID
       edges.
     - Project rows hold ``dac_disagreements``, ``gclk_lost`` and
       ``gclk_extra`` at 0 and ``valid_edges`` at 1 at every corner and
       sample each bench runs.  Unit tests with planted bench bugs.
   * - 13
     - The kit cells' internal nodes hold less charge than ngspice's
       default charge tolerance, and the phase-1 latch, a flop and the clock
       gate lost their state in long runs.
     - serious
     - A solver effect (doc/failures.rst).  ``chgtol=1e-15`` did not cure
       the phase-1 latch, which still flipped in 3 of 30 mismatch samples.
       The latch is now built of the comparator's own transistors, with
       junction areas and wire on its stored nodes.  Every whole-circuit
       deck keeps ``chgtol=1e-15`` and the 5 ns step.  30 seeds at tt kept
       every decision after the change.
     - The counts of case 12 in every whole-circuit run.
   * - 14
     - The supply-current average resampled the branch current on a grid
       that divides the clock period (43 nA in place of 92 nA at ff_hot).
     - moderate
     - The average integrates on the simulator's own time points.
     - Unit test with a narrow spike of known charge on a non-uniform time
       base.  The pd bench also prints the currents drawn from VREFP,
       VREFN, VCM and the inputs.
   * - 15
     - The bench post-processors were untested.  A flipped settle sign, a
       data-valid time scaled by 1000 and v1 read 200 ns late all passed.
     - moderate
     - Each post-processor is a function of its record.
     - Unit tests on synthetic records, and ten planted bench bugs applied
       to a copy, each of which must fail its test.
   * - 16
     - Benches load blocks with estimates (10 fF for the comparator, 250 fF
       for each clock phase) and drive RUN and RSTIN from ideal sources.
       int1's phase-1 hold loop is not in the stability bench.
     - moderate
     - The stability bench loads int2 with the comparator in its phase-2
       state and adds int1's phase-1 hold loop (Cf1 around OTA1 driving Cs2
       through int2's sampling switches).  The clkgen bench loads every phase
       with the real int1, int2 and bias, and the synthesised sequencer
       drives RUN and RSTIN.  int2's own hold loop is not added.
     - ``int1_hold_phase_margin`` row (83 to 85 deg) at every corner; the
       clkgen rows with the real loads.
   * - 17
     - Bootstrap devices see up to 2.1 V for about 0.1 ns at their edges at
       ff_hot, and the kit's 1.8 V models hold to 1.95 V.
     - moderate
     - The discharge cascode's gate moved to the boost capacitor's top,
       with a cascode gated by VDD above the precharge devices.  The worst
       device fell from 2.08 V to 2.01 V, still 1.6 to 3.5 % over VDD at
       the P1D rise.  In the drawn int1 every clock line and the pull
       nodes run between VSS shields, which took the extracted figure from
       6.1 % to 1.3 to 2.0 % over VDD (CI run of the 500 um² pair).  The
       drivers' own overshoot and the bench's input step remain, so the
       case stays open.
     - The settle bench prints the worst Vgs, Vgd and Vds of every
       bootstrap device and their ratio to VDD at every corner.
   * - 18
     - The CMFB senses through 200 fF into about 1 pF of gate, so its gain
       is 0.17 to 0.29 and the common-mode error at VALID is 27 mV at tt.
     - moderate
     - OTA1's CMFB now drives a small device at the bias density beside
       long fixed-bias sinks (gate area 176 to 48 um²), both OTAs have
       grounded output loads, and the drawn int1 shields the CMFB's switched
       nodes and CMC from the clocks.
     - ``datavalid_cm_margin`` (25 mV, every corner) and
       ``datavalid_cm_mismatch`` (25 mV in each of 6 mismatch samples at tt)
       rows, with int1 extracted.
   * - 19
     - The model bench's settling errors at tt peak below vntol, so its fit
       is numerical noise.
     - moderate
     - The premise no longer holds (case 24).  The characterisation's static
       errors reach 241 uV and its errors at the normal phase length 0.44 uV
       at tt.  One run at ten times tighter tolerances (``reltol=1e-4
       vntol=1e-7``) moved the model's int1 step by at most 6.8 uV (3.5 uV
       rms) over starts of -0.85 to +0.85 V and every step, and the static
       residual from 3.1 to 1.35 uV, at 2.4 times the CPU time, so CI keeps
       the default tolerances.
     - The recorded run (2026-12-24, tt, int1 extracted), in
       doc/failures.rst.
   * - 20
     - The sequencer's 206 kit transistors cost about 40 % of every
       whole-circuit run, and CI's 300 us runs reached their 30-minute limit
       on a slower machine.
     - serious
     - The quarter, mean and tone benches run the sequencer's RTL in
       d_cosim, its outputs through kit buffers and its clock pins modelled
       by their Liberty capacitance.  pd, active and datavalid keep the
       synthesised kit cells.  Looser solver options (default charge
       tolerance, 10 ns step, ``xtrtol=14``) halved the Newton iterations
       a clock but lost a decision in a 30-seed run (doc/failures.rst), so
       the decks keep ``chgtol=1e-15`` and the 5 ns step and the case stays
       open.
     - Every whole-circuit bench prints ``cpu_s_per_clock``.  The CI run's
       time and CPU time are in the README.

Review of the drawn int1 (model part)
-------------------------------------

The drawn int1 and the first characterisation were reviewed again before
the model was built.  The cases below are the ones that bear on the
characterisation and the model.  Figures named "tt" come from
``signoff sim signoff/tabis.toml model --corner tt`` on 2026-12-24, int1
extracted, OTA1 and OTA2 from their schematics in the DC sweep and the noise
run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 21
     - A polynomial in the step and settled value cannot hold int1's settled
       error, which follows OTA1's summing-node voltage g(v) at the start
       and end of the step, and the old 0.75 V swing stopped short of the
       loop's 0.79 V.
     - serious
     - model/static.sp sweeps OTA1's differential input from zero out to
       each rail (the output reaches 1.42 V), and g(v) is fitted to order 9
       over +-1.1 V.  The settled values are fitted to c2·g(v_end) -
       c1·g(v_start) + c3·step + c4·y + k, with a term for the input
       feedthrough onto the held output, and the model solves for v_end.
       The schedule covers starts of -0.85 to +0.85 V and steps of +-0.5
       to +-1.9 V.  At tt the static residual is 3.1 uV rms against errors
       up to 241 uV.
     - The model bench prints ``static_residual_uv``, the g(v) residual and
       the schedule's range at every corner, and fails when the sweep does
       not reach +-1.1 V.
   * - 22
     - The characterisation ran 68 clocks of 2.5 us phases, about 7 CPU
       minutes a corner, and the quarter bench would repeat it.
     - serious
     - One transient of 2 reset clocks and 34 measured clocks whose phase 1
       is stretched to 1 us, phase 2 kept at its normal length, and the DC
       sweep and noise in their own short runs.  The quarter bench runs 12
       clocks of its own two steps and no noise run.  The transient took
       87 CPU-s alone and 157 CPU-s beside four other runs at tt, and the
       whole bench with the model's sweep about 5 minutes, so the
       2 CPU-minute aim is missed (signoff/pending).
     - ``transient_cpu_s`` from the model and quarter benches; CI's time in
       the README.
   * - 23
     - A flipped decision in the characterisation would enter the fit as a
       0.5 V error with no check failing.
     - moderate
     - The deck runs at ``chgtol=1e-15``.  Every step must move int1 by
       a1 times the commanded step within 25 % and in its sign, and the P2
       pulses must equal the clocks, or the bench fails.
     - tests/test_characterise.py plants a flipped decision and a lost P2
       pulse in synthetic records.
   * - 24
     - The settle bench's dynamic error (up to 0.020 % at ss_hot) is about
       14 times that of an int1-alone transient.
     - moderate
     - No fault.  The two figures are read at different instants.  The
       settle bench's phase-2 figure takes v1 at the CLK rise, the end of
       the integrating phase, while the characterisation takes it at the
       end of the following phase 1, after the hold loop has settled on.
       In the CI run of 2026-12-24 the settle bench reads at ss_hot
       0.0199 % of the 0.5 V step (99 uV) at the end of phase 2 and
       0.00012 % (0.6 uV) at the end of the normal-length phase 1 that
       follows, the same order as the characterisation's 0.28 to 15 uV.
       Nothing drifts after 1 us of a stretched phase at tt, ss_cold or
       ss_hot; at ff_hot the held v1 moves by about 6 uV/us (0.0050 % at
       the end of phase 1), which the stretched hold of the
       characterisation takes into its fit.
     - The settle bench prints both (``dynamic_p2_*`` and
       ``dynamic_p1_*``); settle runs of 2026-12-24 at the four corners,
       int1 extracted.
   * - 25
     - Icarus's ``$dist_normal`` returns integers, so noise drawn with it
       is quantised.
     - moderate
     - The model draws Gaussian noise by Box-Muller from whole 32-bit
       ``$random`` words (the low 16 bits alone left spectral lines in the
       flicker source).
     - tests/test_model.py checks the source's mean, variance and
       non-integer values, and the flicker's slope and level.
   * - 37
     - Without a step term an a1 error bends c1 and c2 and is hidden.
     - serious
     - The fit has c3·step and c4·y, and c2 - c1 is checked against
       (Cs1 + Ct)/Cf1 from the extracted netlist within 5 % (0.2742
       against 0.2722 at tt, Ct the 46.7 fF top-plate stray).
     - The model bench fails on the ratio at every corner;
       tests/test_characterise.py plants an a1 error.
   * - 38
     - The corrected mean is nearly an identity of the loop, so the 0.5 %
       FS agreement row passes almost any model.
     - serious
     - The quarter bench replays each window clock's transistor state, step
       and decision through the model's own int1 step.
     - ``model_v1_rms`` row, 20 uV at every corner.
   * - 39
     - The starved-OTA1 fault aimed at the locked SNDR row would rerun four
       corners, and a patch built from netlists alone leaves the extracted
       OTA1 unstarved.
     - serious
     - The patch tests/faults/starved_ota1.patch is aimed at the project
       row ``sndr_peak_tt`` and built with ``make netlists layout``, so the
       extracted tail is the starved one.  At a tenth of its tail current
       OTA1 does not amplify, the model bench stops on its DC sweep, and a
       bench that stops is no catch, so the fault is not in the fault list.
     - Open in signoff/pending (fault check run of 2026-12-24).
   * - 40
     - The model's OTA noise had no sampled thermal part.
     - moderate
     - Each OTA's per-sample white variance is the OSR times the sum of its
       in-band white and sampled thermal powers from ``.noise``.
     - The model bench prints each contribution.

   * - 26
     - The metal3 clock and reset trunks of int1 feed only gates and exceed
       Magic's antenna ratio of 400 (RST 1,608, P1 852, P2B 524 and three
       more).
     - serious
     - Open.  A redraw with a kit antenna diode under each clock and reset
       pin and a Magic antennacheck bench passed DRC, LVS and the int1
       configuration, but moved the model bench's fitted c2 - c1 at tt from
       0.274 to 0.253 against 0.272 from the extraction, outside the 5 %
       check, for a reason not yet found, so it is not part of this design.
     - signoff/pending (``antenna_diodes``).
   * - 27
     - Dummy gates are tied to the folding nodes, about 450 fF each and
       42 fF more on FP than on FN, and the stability bench's int1 loops
       saw none of the layout.
     - moderate
     - The stability bench gives OTA1 and int1's summing, top-plate, output
       and CMC nets the extracted capacitors and dummy devices, written by
       layout/ota1_loads.py through make.  The dummy ties are open with the
       redraw of case 26.
     - Stability at tt with the extracted loads: int1 83.1 deg, hold loop
       82.1 deg, CM 88.0 deg (85.4, 84.6 and 86.9 with the estimates);
       81.8 to 83.3 deg at ss_cold and ff_hot (``signoff sim``,
       2026-12-24).  Dummy ties in signoff/pending (``dummy_ties``).
   * - 28
     - Besides the settle bench's input step, PGATE of tabis_sw1 overshoots
       VDD at every P1D rise through the feedthrough of MU and MK.
     - moderate
     - Open.  Without the step the P1D rise reads 1.009 to 1.014 times VDD
       over the four corners.  A capacitor from PGATE to VDD or to CBOT and
       MK gated by P1 were tried (doc/failures.rst); none closes the row
       without weakening the switch.
     - ``bootstrap_stress_ratio`` in signoff/pending.
   * - 29
     - The finger merge moves turned fingers' junction area between nets.
     - moderate
     - Open with the redraw of case 26, which carries the fix.
     - signoff/pending (``merge_fingers_turned``).
   * - 30
     - The fixed sinks' rows read SP SN SN SP SP SN, centroids 4.1 um apart.
     - moderate
     - Open with the redraw of case 26.
     - signoff/pending (``sink_centroid``).
   * - 31
     - The layout script has grown into a netlist-driven router and track
       packer.
     - moderate
     - Open with the redraw of case 26.
     - signoff/pending (``layout_script``).
   * - 32
     - The noise referral took the Cs1 top-plate stray as 9 fF where the
       extraction has about 50 fF, and cases 10 and 11 gave the wrong gm
       ratios.
     - moderate
     - The noise bench reads Cs1 and its stray from int1's extraction
       (referral 1.089), and cases 10 and 11 are corrected.  No redesign.
     - The noise bench at every corner prints ``ota1_referral`` and
       ``cs1_top_stray_ff``; tests/test_noise.py.
   * - 33
     - Sixteen sinc3 outputs over one period limit an ideal loop to 57.4 to
       66.2 dB over the start phase, so the tone row alone says little about
       the circuit.
     - moderate
     - tone.py runs an ideal loop (meas/loop.py) on the bench's own clock
       times and input and prints ``ideal_sinad_db`` and ``sinad_loss_db``.
       A single ideal run moves between 57.3 and 61.7 dB with 10 uV rms of
       input noise, so the reference is the median of 64 fixed-seed runs
       with that dither, printed with their range.  At tt the circuit gives
       57.9 dB against 59.3 dB (57.3 to 62.3), a loss of 1.4 dB
       (``signoff sim ... tone --corner tt``, 2026-12-24, int1 extracted).
     - ``tone_sinad_loss`` row, at most 3 dB at tt;
       tests/test_modulator_benches.py plants 40 wrong bits.
   * - 34
     - The supply benches read only CLK and the supply current, so a
       modulator whose VALID never rises passes the active row.
     - moderate
     - The active bench fails unless VALID rose exactly once before its
       averaging window and GCLK fired once in every clock of it; the pd
       bench fails if VALID rises.
     - tests/test_settle_supply_benches.py: a dead record, a late VALID, a
       VALID glitch and a lost or extra GCLK pulse each fail.
   * - 35
     - DOUT and the DAC both take the decision after the phase-1 latch, so a
       flip of the whole comparator chain leaves ``dac_disagreements`` at 0.
     - moderate
     - Each whole-circuit bench compares every decision with the sign of v2
       taken 0.5 ns before the P2D fall that strobed it.
     - ``decision_signs`` rows at 0 for the quarter, mean (every sample),
       tone and datavalid benches; tests/test_modulator_benches.py plants a
       chain flip and a swapped sign.
   * - 36
     - The README's limitation on the ss_cold mismatch run contradicted its
       results, and the noise table's total was not the root-sum-square of
       its rows.
     - minor
     - The stale limitation is removed, and the noise table carries every
       part of the total.  ``.ci/run`` checks for magic among its tools.
     - Read again with the README of this run.
   * - 41
     - At a 5 mV threshold the v2 sign count fails a correct circuit, since
       the comparator's offset sigma is near 10 mV.
     - serious
     - The threshold is 60 mV, above six sigma of the offset.
     - The count checks 204 to 224 of 288 clocks in each of 30 mean
       samples at tt and 208 to 224 at ss_cold (``make mismatch``,
       2026-12-24).
   * - 42
     - With PD low through the VDD ramp, VALID rose before reset; the pd
       figure leaves out the logic cells' junctions and wiring.
     - moderate
     - Stated in the README and datasheet.
     - No bench ramps VDD or extracts the logic cells.
