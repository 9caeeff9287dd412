TABIS datasheet
===============

TABIS is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for SKY130 at 1.8 V.  It is a hard macro for a
microcontroller's sensor ADC that sleeps between conversions.  It samples a
differential input of up to ±1.0 V at 1.024 MHz and delivers a bitstream,
which a decimator outside the macro filters to a 4 kHz band (OSR 128).  The
target is 78 dB peak SNDR in that band.

The loop is the Boser-Wooley structure with two delaying integrators, scaled
with a1 = 0.25, a2 = 0.5 and b2 = 0.25, so the noise transfer function is
(1 - z^-1)^2.  The first integrator (int1) has a folded-cascode OTA with a
pfet_01v8_lvt input pair, 0.5 pF sampling capacitors (Cs1) and 2.0 pF
feedback capacitors (Cf1) a side, a switched-capacitor CMFB and bootstrapped
input switches.  The second integrator is a first-cut copy at half current.
A StrongARM comparator with an SR latch decides at the end of phase 2, and a
sequencer of kit standard cells handles power-down, reset and data-valid.
Only int1 is drawn so far (237 x 405 um).  The design is described in the
README and the cells in doc/cells.rst.

Sources of the figures
----------------------

Every figure in this datasheet names the run that made it and its source:

- **model**: the real-number SystemVerilog model (model/tabis_model.sv),
  driven by the int1 settling fit, kT/C noise and OTA noise that the model
  bench measures at the same corner.
- **schematic**: ngspice on the xschem netlists, with junction areas and
  estimated wire loads.  The kit's logic cells in the clock generator and
  the sequencer are simulated from the kit's SPICE netlists, which have no
  junction areas or wiring.
- **extracted**: int1 (tabis_int1) extracted from its layout with
  capacitance only, and every other block from its schematic.  signoff words
  such a row "on the schematic" while any block of the bench has no layout.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every noise figure of a clocked circuit here is an estimate
from ``.noise`` at the phase-2 operating point.  The model carries these
estimates, so its SNR and SNDR rest on them too.

Unless a row says otherwise, the transistor figures come from the clean-clone
CI run (``.ci/run``, which runs ``signoff run`` on signoff/tabis.toml and
signoff/tabis_int1.toml) of commit "Design review: case 24 traced to the
instants at which the two errors are read; the redrawn int1 held back, its
repairs pending", 2026-12-24.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - input
     - differential input around VDD/2
   * - VREFP, VREFN
     - input
     - references at VDD/2 + 0.5 V and VDD/2 - 0.5 V
   * - VCM
     - input
     - VDD/2, output common mode of both integrators
   * - IBIAS
     - input
     - bias current sourced into the macro
   * - CLK
     - input
     - sampling clock, high is the sampling phase
   * - PD
     - input
     - power-down, active high, asynchronous
   * - DOUT
     - output
     - bitstream, 1 for a positive decision, changes after the rising edge
       of CLK and is read on its falling edge, 0 while VALID is low
   * - VALID
     - output
     - data valid, rises on the 8th gated clock after the synchronised
       release of PD

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
     - the kit's 1.8 V models are valid to 1.95 V
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - VREFP
     -
     - VDD/2 + 0.5
     -
     - V
     - VREFP - VREFN = 1.0 V
   * - VREFN
     -
     - VDD/2 - 0.5
     -
     - V
     - also the summing-node level
   * - VCM, input common mode
     -
     - VDD/2
     -
     - V
     -
   * - Differential input (INP - INN)
     - -1.0
     -
     - 1.0
     - V
     - full scale, so 0 dBFS is a 1.0 V peak sine
   * - CLK frequency
     -
     - 1.024
     -
     - MHz
     - 50 % duty
   * - IBIAS
     -
     - 10
     -
     - uA
     - sourced into the macro
   * - Load on DOUT and VALID
     -
     -
     - 20
     - fF
     -

Every bench drives the macro through real source impedances: VDD through
1 ohm, VREFP, VREFN and VCM through 100 ohm each without an external
capacitor, INP and INN through 1 kohm each, CLK and PD from 50 ohm with 1 ns
edges, and IBIAS as 10 uA in parallel with 10 Mohm.  The figures hold for
these sources.

The corners are the following, with the passives moved with the
transistors.

=========  =======  =======  ===========  ==========
Corner     Process  VDD (V)  Temperature  Passives
=========  =======  =======  ===========  ==========
tt         tt       1.80     27 C         typical
ss_cold    ss       1.62     -40 C        high R, C
ss_hot     ss       1.62     85 C         high R, C
ff_hot     ff       1.98     85 C         low R, C
=========  =======  =======  ===========  ==========

Operation
---------

CLK high is phase 1, in which both integrators sample, and CLK low is
phase 2, in which they integrate.  The input is sampled at the falling edge
of CLK.  The comparator decides at the end of phase 2, and DOUT changes after
the next rising edge of CLK, so the host reads DOUT on the falling edge.
DOUT = 1 is a positive decision, and the mean of 2·DOUT - 1 over a window
estimates (INP - INN)/(VREFP - VREFN).

While PD is high the macro draws leakage, and the CLK buffer, the clock gate
and the two release synchroniser flops switch with CLK.  When PD falls the
bias turns on, both integrators and the comparator are held in reset for 4
gated clocks, and VALID rises on the 8th gated clock after the synchronised
release, when both output common modes are within their window.  DOUT reads
0 until then.

Hold PD high while VDD ramps up, and release it once VDD is within its
range.  The sequencer has no power-on reset: with PD low through the ramp,
VALID rose before the integrators were reset, with their output common mode
far outside its window.

The benches judge the bitstream mean corrected by int1's change of state
across the window, which removes the error from the window's edges (after
"Sigma-delta ADC: analysis of the error from edge effects", section 1).
SNR, SNDR (SINAD), THD, ENOB, offset and gain error are used as defined in
"Current-mode analog-to-digital converters", chapter 2, over the 4 kHz band,
with ENOB = (SNDR - 1.76 dB)/6.02 dB.

Electrical characteristics
--------------------------

The table gives the transistor-level figures.  Min and max are the least and
greatest over the corners that each row runs at, and typ is the tt value.
The summary of the CI run keeps the worst figure and the spread for most
rows, so a tt value that it does not keep is shown as a dash.

.. list-table::
   :header-rows: 1
   :widths: 30 22 7 7 7 7 12 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Active supply current
     - converting, tt only
     -
     - 102.3
     -
     - uA
     - at most 400
     - extracted
   * - Power-down current
     - CLK running, bench bias off, tt and ff_hot; kit logic cells from their
       SPICE netlists, without junction areas or wiring, so the current that
       the running clock draws reads low
     -
     - 0.061
     - 0.352
     - uA
     - at most 1 (ff_hot)
     - extracted
   * - Data-valid time after PD release
     -
     - 8.966
     -
     - 8.967
     - us
     - at most 16
     - extracted
   * - Output common-mode error at VALID
     - either integrator
     - 5.9
     -
     - 8.9
     - mV
     - at most 50 (project row 25)
     - extracted
   * - The same under mismatch
     - 6 samples at tt
     - 6.8
     -
     - 13.0
     - mV
     - project row 25
     - extracted
   * - Corrected mean error
     - quarter-scale DC input, 256 clocks after 32
     - -0.0026
     - -0.0016
     - -0.0013
     - % FS
     - -1 to 1
     - extracted
   * - The same under mismatch, mean ± 3 sigma
     - 6 samples at tt
     - -0.186
     -
     - 0.289
     - % FS
     - -1 to 1
     - extracted
   * - The same, mean ± 3 sigma
     - 30 seeds at tt and at ss_cold, ``make mismatch`` on the design of the
       CI run, 2026-12-24
     - -0.23
     -
     - 0.23
     - % FS
     - -1 to 1
     - extracted
   * - Offset sigma of int1
     - 30 seeds, int1 alone, zero input, tt and ss_cold
     - 0.094
     -
     - 0.095
     - % FS
     -
     - schematic
   * - SINAD
     - -6 dBFS 2 kHz sine, sinc3 by 32, tt only (an ideal loop on the same
       clocks gives 59.3 dB, 57.3 to 62.3 over 64 dither seeds)
     -
     - 57.9
     -
     - dB
     - at least 50
     - extracted
   * - int1 settling error
     - full-scale step, opposite feedback, loaded by int2
     - 0.0365
     -
     - 0.0609
     - \%
     - at most 0.1
     - extracted
   * - int1 phase margin
     - phase 2, loaded, extracted capacitors on OTA1's nets
     - 82.7
     - 83.1
     - 83.3
     - deg
     - at least 60
     - schematic
   * - int1 phase-1 hold loop phase margin
     - Cf1 around OTA1 driving Cs2, extracted capacitors on OTA1's nets
     - 81.8
     -
     - 82.2
     - deg
     - project row 60
     - schematic
   * - int2 phase margin
     - phase 2, loaded
     - 85.2
     -
     - 87.2
     - deg
     - at least 60
     - schematic
   * - int1 CMFB phase margin
     -
     - 87.7
     - 88.0
     - 88.3
     - deg
     - at least 45
     - schematic
   * - int2 CMFB phase margin
     -
     - 85.2
     -
     - 85.6
     - deg
     - at least 45
     - schematic
   * - OTA1 in-band noise at the input, estimate from .noise
     - 16 Hz to 4 kHz, referred with the extracted Cs1 stray
     - 10.4
     - 11.6
     - 12.5
     - uV rms
     - project row 15
     - schematic
   * - DAC selects off to the next decision
     -
     - 12.0
     -
     - 34.6
     - ns
     - project row 0
     - extracted
   * - Bootstrap device voltage over VDD
     - settle bench
     - 1.013
     -
     - 1.020
     - x VDD
     - project row 1.0, missed
     - extracted
   * - Decisions lost, GCLK pulses lost or extra
     - quarter, mean, tone and datavalid benches
     - 0
     -
     - 0
     - count
     - 0
     - extracted
   * - VALID edges
     - the same benches
     - 1
     -
     - 1
     - count
     - exactly 1
     - extracted

Notes on the table:

- The settling error is almost all static, from OTA1's finite loop gain.
  Its dynamic part is at most 0.020 % (ss_hot).
- The tone bench is a function test of the whole circuit over a 640-clock
  record.  Decimation by 32 leaves an OSR of 32, so it cannot resolve the
  in-band noise that the 78 dB row concerns.  That row is judged on the
  model.
- The power-down current and the active current are judged at ff_hot and at
  tt, as the specification sets them.
- The bootstrap stress row is missed by up to 2.0 % of VDD for a fraction of a
  nanosecond and stands in signoff/pending with three recorded attempts.
- Outside CI, ``make crossings`` ran the short benches at seven crossings of
  supply, temperature and RC (doc/crossings.md, int1 extracted).  Every row
  holds there except the bootstrap stress row (up to 1.021 x VDD).  The DAC
  select margin falls to 2.6 ns at ff, 1.98 V, -40 C.

Model figures
-------------

The model sweeps a coherent 484.375 Hz tone (31 cycles in 65,536 clocks,
after 1,024 clocks of settling) in amplitude at each corner and reports the
point of the highest SNDR.  Model agreement is the difference between the
model's and the transistors' corrected means at the quarter-scale input, in
the quarter bench.  The peak SNDR, amplitude, SNR, THD and ENOB come from
the model bench, and model agreement from the quarter bench, of the CI
run named above, int1 extracted in the characterisation transient and in
the quarter bench, OTA1 and OTA2 from their schematics in the DC sweep and
the noise run.  The noise terms are estimates.  Neighbouring points of one sweep
scatter by about 1 dB, since each amplitude has its own noise record.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10 16

   * - Figure (model)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
     - Limit
   * - Peak SNDR, 4 kHz band
     - 84.7
     - 84.3
     - 84.2
     - 82.9
     - dB
     - at least 78 (stretch 84)
   * - Amplitude at the peak
     - -4
     - -3
     - -3
     - -3
     - dBFS
     -
   * - SNR at the peak
     - 84.8
     - 84.5
     - 84.2
     - 83.8
     - dB
     -
   * - THD at the peak
     - -103.7
     - -96.8
     - under the noise
     - -90.5
     - dB
     -
   * - ENOB at the peak
     - 13.8
     - 13.7
     - 13.7
     - 13.5
     - bit
     -
   * - Quantisation alone (ideal loop at the same amplitude)
     - 85.8
     - 85.8
     - 85.8
     - 85.8
     - dB
     -
   * - Model agreement, corrected mean (quarter bench)
     - 0.003
     - 0.002
     - 0.002
     - 0.002
     - % FS
     - at most 0.5

Stretch row
~~~~~~~~~~~

The specification's stretch row asks for 84 dB peak SNDR on the model.  It
is printed and gates nothing.  The model reads 82.9 to 84.7 dB over the
corners in the CI run, at the row, while quantisation and kT/C alone give about
83.9 dB at 85 C by analysis:

- The ideal loop reaches about 85.5 dB at OSR 128 near its peak (-3 dBFS);
  the model's own ideal loop reads 85.0 to 85.8 dB at the amplitudes of the
  peaks above.
- Switch kT/C, 4kT/Cs1 over the OSR with Cs1 = 0.5 pF at 85 C, is
  17.6 uV rms in band (17.2 uV with the extracted 525 fF).  Against the
  0.5 V rms of a -3 dBFS sine that is 89.1 dB.
- Together these give 83.9 dB.  OTA1 (12.5 uV rms at ff_hot in the model
  bench) brings the estimate to about 83.2 dB before any settling
  distortion.

The model's figures sit about 1 dB above that estimate, about the scatter
between neighbouring sweep points, so we count the stretch row as not met
with margin.  A loop with less quantisation noise, or a larger Cs1
together with a quieter OTA1, would be needed to reach 84 dB reliably.

Comparison
~~~~~~~~~~

A delta-sigma DAC at the same OSR of 128 reports 85.7 dB of dynamic range
with 1.5 mW of analog power at 2.5 V in 55 nm CMOS ("A small-area, low-power
delta-sigma DAC for power-line carrier communication", section 2.2).  Its
dynamic range is the SNR at -60 dBFS plus 60 dB, which for a loop limited by
noise lies above the peak SNDR.  TABIS draws 0.18 mW at tt (102.3 uA at
1.8 V, CI run above, extracted) for its 78 dB peak SNDR target.  We have not
measured TABIS's dynamic range by the same rule, since the model's sweep does
not reach -60 dBFS.

Noise estimates
---------------

The noise bench runs ``.noise`` on OTA1 and OTA2 (schematic) in their
phase-2 networks and refers their noise to the modulator input with Cs1
and its top-plate stray from int1's extraction (CI run above).  OTA1's
total is the root-sum-square of its three rows.  Switch kT/C is
calculated from Cs1 and is not a simulation.

==========================================  =====  =======  ======  ======
Figure (uV rms, 16 Hz to 4 kHz)             tt     ss_cold  ss_hot  ff_hot
==========================================  =====  =======  ======  ======
OTA1 flicker, estimate                      8.2    7.7      8.1     8.5
OTA1 in-band thermal, estimate              2.2    1.7      2.4     2.5
OTA1 sampled thermal, estimate              7.9    6.8      8.2     8.9
OTA1 in-band total, estimate                11.6   10.4     11.8    12.5
OTA2 at the modulator input, estimate       2.2    1.9      2.2     2.4
Switch kT/C, 4kT/Cs1 over the OSR           16.1   14.2     17.6    17.6
==========================================  =====  =======  ======  ======

Plots
-----

The plots are made by ``make datasheet-plots`` (doc/plots.py) from the
bench folders of one signoff run, ``build/signoff/tabis/spec`` by default.
Each PNG records the files that it was drawn from.  The plots below come
from the CI run named above.

.. figure:: plots/model_sndr.png

   Peak SNDR against input amplitude at each corner, model (sweep.csv of
   each corner's model bench run).  The dashed line is the 78 dB row and the
   dotted line the 84 dB stretch row.

.. figure:: plots/model_spectrum.png

   Output spectrum at the tt peak, model (spectrum.csv, Hann window, dBFS
   per bin).  The dashed line is the 4 kHz band edge.

.. figure:: plots/int1_settling.png

   int1 error against the step, points and fit at each corner (model bench,
   static_points.csv and settling.csv).  The points come from the bench's
   int1 transient (int1 extracted) and the static fit uses g(v) from OTA1's
   schematic DC sweep.

.. figure:: plots/ota1_noise.png

   OTA1 noise density referred to the modulator input at each corner,
   estimate from ``.noise`` on the schematic (model bench, noise_ota1.csv).

.. figure:: plots/tone_spectrum.png

   Spectrum of DOUT in the tone bench at tt, transistor level with int1
   extracted (modulator.txt).  DOUT is read at each CLK fall after VALID
   rises, and the first 32 clocks are left out.  The record is about 600
   clocks long, so the bins are 1.7 kHz wide and the plot shows the noise
   shaping rather than the in-band floor.

.. figure:: tabis_int1_layout.png

   int1 as drawn by layout/tabis_int1.tcl, 237 x 405 um, pictured from
   build/gds/tabis_int1.gds by ``make plots``.

Limitations
-----------

- Only int1 is drawn.  The bias, clock generator, int2 and comparator are
  simulated from their schematics, so the settle row stays open in
  signoff/tabis_int1.toml.
- The comparator resolves 1 mV only down to an input common mode of about
  0.55 V at ss_cold.  In operation int2's CMFB holds it at VDD/2.
- The bootstrap devices see up to 2.0 % over VDD for a fraction of a
  nanosecond, and the boosted nodes reverse-bias their wells by up to 3.2 V,
  which has not been checked against the kit's junction limits.
- ff_hot runs at 1.98 V on models valid to 1.95 V.
- Noise figures are estimates from ``.noise``.  The transistor-level benches
  are noiseless, so noise enters only the model's figures.
