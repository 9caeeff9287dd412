# TABIS

TABIS is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It is
a hard macro for a microcontroller's sensor ADC that sleeps between
conversions. Its target is 78 dB peak SNDR over a 4 kHz band at a 1.024 MHz
clock (OSR 128). The loop is the Boser-Wooley structure with two delaying
integrators, scaled with a1 = 0.25, a2 = 0.5 and b2 = 0.25, so the noise
transfer function is (1 - z^-1)^2.

```
          VREFP VREFN                    VREFP VREFN                 VCM
             |    |                         |    |                    |
 INP --+  +--+----+--+   v1p/v1n     +------+----+--+   v2p/v2n   +---+-------+
 INN --+--| int1 a1  |-------------->| int2 a2, b2  |------------>| StrongARM |--+--> DOUT
          | OTA1 FC  |               | OTA2 FC      |             | + SR latch|  |
          | SC CMFB  |<---- y -------| SC CMFB      |<---- y -----+-----------+  |
          +----------+               +--------------+                            |
              ^ p1 p1d p2 p2d y, rst      ^                           ^ strobe    |
 CLK --> clkgen (buffer, gate, non-overlap, DAC select) ----------------+         |
 PD ---> sequencer (kit cells) ---> bias_en, rst, run, VALID --> VALID           |
 IBIAS -> bias (mirrors, cascode levels, power-down clamps) --> OTA1, OTA2, comp  |
```

## Design

Both integrators sample on the bottom plate. In phase 1 (CLK high) the top
plates of Cs1 sit at VREFN, the input pair's common mode, and bootstrapped
lvt nfets put INP and INN on the bottom plates. In phase 2 the bottom plates
go to VREFP or VREFN by the decision, and the charge moves into Cf1. int2
samples v1 in phase 1 through bootstrapped switches and integrates v1 and
its own DAC charge (Cd2) in phase 2. The comparator is strobed when P2D
falls and its decision passes a latch that is open in phase 1 only, so the
DAC select never moves while a phase-2 switch is closed.

| Cell | Contents | Main sizes |
|---|---|---|
| tabis_bias | IBIAS diode, mirror chain, cascode levels, power-down clamps | 20 uA in all, no self-biased loop |
| tabis_ota1 | folded cascode, pfet_01v8_lvt pair in weak inversion, long fixed sinks with a small CMFB-controlled part, 1.8 pF output load | pair W/L = 200/2.5 (500 um² each, most of the offset), 24 uA tail, 15 uA loads, every pfet on VBP at L = 4, sinks L = 12 with 3 uA under CMFB control |
| tabis_cmfb1 | switched-capacitor CMFB | 100 fF sense, 50 fF refresh a side |
| tabis_sw1 | bootstrapped input switches, DAC, top-plate and reset switches | input lvt nfet 4/0.15, 200 fF boost, discharge cascode gated from the boost capacitor's top |
| tabis_cap1 | MIM array, unit 125 fF | Cs1 4 units, Cf1 16 units a side |
| tabis_ota2, tabis_cmfb2, tabis_sw2, tabis_cap2 | second integrator | first-cut OTA at half current; pair kept at 85 um²; 0.3 pF grounded output load a side; Cs2 2, Cd2 1, Cf2 4 units |
| tabis_comp | StrongARM, NOR latch, phase-1 latch of its own transistors | lvt nfet pair 4/0.15, 6 uA limiter |
| tabis_clkgen | CLK buffer, clock gate, non-overlap generator, DAC select | poly-RC phase delays of about 4 ns |
| tabis_seq | release synchroniser, reset and VALID counter | 15 kit cells, 6 flops |

Port and net conventions are in doc/cells.rst.

### Settling-error model

The model bench (model/characterise.py) characterises int1 at its corner
and then runs the real-number model, model/tabis_model.sv, which contains
the sequencer's RTL.

- A DC sweep of OTA1 and OTA2 alone (model/static.sp) gives g(v), OTA1's
  differential summing-node voltage against its output, fitted to order 9
  over ±1.1 V, and OTA2's DC gain.
- One transient of int1 extracted, clocked by tabis_clkgen and loaded by
  int2, runs 2 reset clocks and 34 measured clocks whose phase 1 is
  stretched to 1 us. The steps cover ±0.5 to ±1.9 V from starts of -0.85
  to +0.85 V. Every step must move int1 in its commanded sign and by a1
  times the step within 25 %, and the P2 pulses must equal the clocks.
- The held values are fitted to v_end = v_start + a1·step + c2·g(v_end) -
  c1·g(v_start) + c3·step + c4·y + k, plus a term for the input being
  sampled, which moves the held output (about -46 uV/V) but leaves with the
  next transfer and is kept out of the model. c2 - c1 must match
  (Cs1 + Ct)/Cf1 from the extracted netlist within 5 %. The error at the
  normal phase-1 length against the held value is fitted in odd powers of
  the step times 1, v_start and v_start².
- `.noise` of both OTAs in their phase-2 networks (the noise bench's deck)
  gives each OTA's white, sampled thermal and flicker levels, referred with
  the extracted top-plate stray of Cs1 (46.7 fF a side). Switch kT/C comes
  from the capacitor sizes. Both are estimates.
- The comparator's offset and hysteresis are left out: two integrators
  ahead of the comparator hold them.

The model runs the loop's difference equations with int1's step solved by
fixed-point iteration, int2's finite gain, and seeded Gaussian (Box-Muller)
and 1/f noise. It sweeps a coherent 484.375 Hz tone (31 cycles in 65,536
clocks after 1,024 clocks of settling), so the 3rd, 5th and 7th harmonics
fall in band, and meas/spectrum.py reads the SNDR with a 7-term
Blackman-Harris window over 110 Hz to 4 kHz, the noise under the tone and
harmonics taken from the neighbouring bins. The quarter bench characterises
the two steps of a quarter-scale input, runs the model's corrected mean and
replays each window clock of the transistor run through the model's own
int1 step.

### First integrator layout

int1 (OTA1, CMFB1, the switches and the capacitor array) is drawn by a
Magic Tcl script, layout/tabis_int1.tcl, on the kit's device generators. The
script reads every size from the cells' netlists, so a resized device needs
no redrawing. The P and N halves are mirror images, with P trunks on the
left and N trunks on the right. The input pair and the folding sinks are
interdigitated with dummies on one common centroid. Cs1 and Cf1 form one
common-centroid array of 40 MIM units inside a ring of 30 dummies. The
summing nodes, the Cs1 top plates, the CMFB's switched nodes, CMC and the
bootstraps' pull nodes run between VSS shield tracks, and every clock and
reset line runs between VSS shields too, in its tracks and in its own trunk
columns. In `signoff extract` of the committed layout (capacitance only)
every clock couples at most 0.85 fF onto those nodes (P1DB onto the pull
nodes, P2 0.84 fF onto CMC), the same onto both halves, and at most 0.7 fF
onto another clock. The cell is 237 x 405 um.

![int1 layout](doc/tabis_int1_layout.png)

The build writes build/gds/tabis_int1.gds and a schematic netlist of the
drawn cell assembled from its children without their estimated wire loads.
signoff/tabis_int1.toml checks DRC (KLayout deck and Magic's full rules),
LVS and the capacitance-only extraction, and runs the settle bench on it.
In signoff/tabis.toml every bench that instantiates tabis_int1 simulates it
extracted. The noise bench runs OTA1 and CMFB1 from their schematics, and
the stability bench runs them from their schematics with the extracted
capacitors and dummies of OTA1's and int1's summing, top-plate, output and
CMC nets (layout/ota1_loads.py). `make plots` redraws the picture above
from the GDS.

## Results

All figures come from the clean-clone CI run (`.ci/run`, which calls
`signoff run` on signoff/tabis.toml and signoff/tabis_int1.toml) of commit
"Design review: case 24 traced to the instants at which the two errors are
read; the redrawn int1 held back, its repairs pending", 2026-12-24
(1,141 s), and are the worst over the corners each row covers. Every bench
that instantiates tabis_int1 simulates it extracted from its layout
(capacitance only); every other block, and OTA1 and CMFB1 in the noise and
stability benches, come from the schematic. signoff words every row "on the
schematic" while any block of a bench has no layout. Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V,
85 C).

| Figure (bench) | Limit | Result | Corner | int1 | Status |
|---|---|---|---|---|---|
| int1 settling error (settle) | at most 0.1 % | 0.0609 (0.0365 to 0.0609) % | ff_hot | extracted | met; open in tabis_int1.toml until bias, clkgen and int2 are drawn |
| corrected mean, quarter-scale DC (quarter) | at least -1, at most 1 % FS | -0.0026 (-0.0026 to -0.0013) % FS | ss_cold | extracted | met |
| corrected mean under mismatch, mean ± 3 sigma of 6 samples (mean) | at least -1, at most 1 % FS | 0.289 (-0.186 to 0.289) % FS | tt | extracted | met, inside the ±0.5 % FS aim |
| SINAD, -6 dBFS 2 kHz, sinc3 by 32 (tone) | at least 50 dB | 57.9 dB | tt | extracted | met |
| ideal loop on the same clocks and input, median of 64 dither seeds, less the circuit (tone) | project row 3 dB | 1.36 dB (ideal 59.3 dB, 57.3 to 62.3) | tt | extracted | met |
| data-valid time after PD release (datavalid) | at most 16 us | 8.967 (8.966 to 8.967) us | ss_cold | extracted | met |
| output common-mode error at VALID (datavalid) | at most 50 mV, project row 25 mV | 8.9 (5.9 to 8.9) mV | ss_cold | extracted | met |
| the same, each of 6 mismatch samples (datavalid) | project row 25 mV | 13.0 (6.8 to 13.0) mV | tt | extracted | met |
| power-down current, CLK running (pd); kit logic cells from their SPICE netlists, without junction areas or wiring, so the current that the running clock draws reads low | at most 1 uA | 0.352 uA | ff_hot | extracted | met |
| power-down current at tt (pd); kit logic cells from their SPICE netlists, without junction areas or wiring, so the current that the running clock draws reads low | at most 1 uA | 0.061 uA | tt | extracted | met |
| active supply current (active) | at most 400 uA | 102.3 uA | tt | extracted | met |
| int1 phase margin (stability) | at least 60 deg | 82.7 (82.7 to 83.3) deg | ff_hot | schematic, extracted loads | met |
| int1 phase-1 hold loop phase margin (stability) | project row 60 deg | 81.8 (81.8 to 82.2) deg | ff_hot | schematic, extracted loads | met |
| int2 phase margin (stability) | at least 60 deg | 85.2 (85.2 to 87.2) deg | ff_hot | schematic | met |
| int1 CMFB phase margin (stability) | at least 45 deg | 87.7 (87.7 to 88.3) deg | ss_cold | schematic, extracted loads | met |
| int2 CMFB phase margin (stability) | at least 45 deg | 85.2 (85.2 to 85.6) deg | ss_cold | schematic | met |
| OTA1 in-band noise at the input, estimate from .noise (noise) | project row 15 uV rms | 12.5 (10.4 to 12.5) uV rms | ff_hot | schematic, extracted referral | met |
| DAC selects off to the next decision (clkgen) | project row 0 ns | 12.0 (12.0 to 34.6) ns | ff_hot | extracted | met |
| bootstrap device voltage over VDD (settle) | project row 1.0 | 1.020 (1.013 to 1.020) | ss_hot | extracted | missed, in signoff/pending |
| DOUT against the DAC's decision, decisions against v2's sign, lost or extra GCLK pulses (quarter, mean, tone, datavalid) | 0 | 0 in every run | all | extracted | met |
| VALID edges (quarter, mean, tone, datavalid) | exactly 1 | 1 in every run | all | extracted | met |

The power-down current at ff_hot rose from
0.088 uA to 0.297 uA in the commit that redesigned OTA1 and shortened the
bootstraps' precharge pfet, and to 0.352 uA with the comparator's own
phase-1 latch: the pd bench at ff_hot on the design before that latch reads
0.297 uA, and 0.352 uA with only tabis_comp replaced by the new one, while
the resized OTA1 alone leaves it at 0.297 uA (2026-12-24, int1 extracted).

The six mismatch samples read -0.048, +0.110, +0.146, +0.101, +0.011 and
-0.017 % FS, a sigma of 0.079 % FS. Six samples bound sigma only loosely:
30 seeds of int1 alone (kit mismatch models, schematic, zero input) give an
offset sigma of 0.094 % FS at tt and 0.095 % FS at ss_cold for the same
design, against 0.123 % FS with the 250 um² pair and 0.170 % FS before
OTA1 was resized. The 30-seed runs of the whole modulator are below.

The pd bench integrates the supply current over the simulator's own time
points. It also prints the currents drawn in power-down from the references,
VCM and the inputs, all below 0.001 uA at ff_hot.

The int1 settling error is almost all static, against the ideal full-scale
step (0.037 to 0.061 % in the CI run, from OTA1's finite loop gain). Its
dynamic part is at most 0.020 % in the same runs (at ss_hot), up from
0.003 % before OTA1's longer pair and loads lowered its unity-gain
frequency, and the 500 um² pair's gate its feedback factor.

Outside CI, on 2026-12-24, on the design of the CI run above:

- `make crossings` ran the settle, stability, clkgen, noise, datavalid and
  pd benches at seven crossings of the supply, temperature and RC ranges
  (doc/crossings.md, generated; int1 extracted). Every row holds there
  except the bootstrap stress row (up to 1.021 times VDD at ss with low RC,
  85 C). The DAC-select margin is smallest at ff, 1.98 V, -40 C: 2.6 ns.
  In the first run the stability bench's operating point failed at those
  two ff, -40 C crossings (doc/failures.rst); the table is from the rerun
  with the mended deck.
- `make mismatch` (30 seeds at tt and at ss_cold, int1 extracted, quarter
  and mean decks on trapezoidal integration, 2026-12-24) gave at tt a mean of -0.002 % FS and
  sigma 0.078 % FS (95 % upper bound 0.104), mean ± 3 sigma -0.23 to
  +0.23 % FS, samples -0.16 to +0.15 % FS; at ss_cold a mean of -0.002 %
  FS and sigma 0.077 % FS (95 % upper bound 0.103), mean ± 3 sigma -0.23 to
  +0.23 % FS, samples -0.16 to +0.15 % FS. No sample lost a decision, and
  no decision differed in sign from v2 (204 to 224 of 288 clocks checked
  in each sample). An earlier run of the same seeds on the same design,
  on Gear integration at a 5 ns step, gave the same means and sigmas
  within 0.001 % FS. The design before the pair went to
  500 um² gave sigma 0.129 % FS over the same 30 seeds at tt.

The datasheet, doc/datasheet.rst, gathers the ports, the operating
conditions and these results with the model's figures.
`make datasheet-plots` draws its plots from a run's bench folders
(build/signoff/tabis/spec by default) with matplotlib, which the target
installs with pip when it is missing. The committed plots in doc/plots were
drawn from the CI run above.

### Model, sequencer and flow

The model's figures come from the model bench of the CI run above. The
characterisation transient simulates int1 extracted; the DC sweep and the
noise run take OTA1 and OTA2 from their schematics. Noise terms are
estimates.

| Figure (model bench) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| peak SNDR, dB (row: at least 78, stretch 84) | 84.7 | 84.3 | 84.2 | 82.9 |
| amplitude at the peak, dBFS | -4 | -3 | -3 | -3 |
| SNR / THD at the peak, dB | 84.8 / -103.7 | 84.5 / -96.8 | 84.2 / under the noise | 83.8 / -90.5 |
| ideal loop at the same amplitude, dB | 85.8 | 85.8 | 85.8 | 85.8 |
| static fit residual / largest static error, uV | 3.1 / 241 | 4.1 / 218 | 20.9 / 482 | 5.2 / 368 |
| c2 - c1 against (Cs1 + Ct)/Cf1 = 0.272 | 0.274 | 0.262 | 0.272 | 0.282 |
| largest error at the normal phase length, uV | 0.44 | 0.28 | 5.6 | 15.4 |
| kT/C of Cs1 / OTA1, uV rms in band (estimates) | 15.7 / 11.6 | 13.8 / 10.4 | 17.2 / 11.8 | 17.2 / 12.5 |
| characterisation transient, CPU-s | 96 | 60 | 64 | 91 |

The stretch row is met at three corners by up to 0.7 dB and missed at
ff_hot, within the scatter of about 1 dB between neighbouring points of one
sweep, where each amplitude has its own noise record. Quantisation and kT/C
alone give about 83.9 dB at 85 C by analysis (doc/datasheet.rst). The
model bench's THD at ss_hot is printed as -300 dB when every harmonic lies
under the noise.

The quarter bench of the same run compares the model with the transistors
at the quarter-scale DC input at each corner (int1 extracted). The model's
corrected mean differs from the transistors' by 0.0017 to 0.0028 % FS
against the 0.5 % FS row. Replayed clock by clock, the model's int1 step
misses the transistors' next state by 4.2 (tt), 6.8 (ss_cold), 7.0
(ss_hot) and 6.0 (ff_hot) uV rms over the window (project row 20 uV), where
an ideal a1 step misses by 112 to 193 uV.

The sequencer's benches in the same run: the self-checking bench around
the model made 1,386 checks with no failure; the reset test found no unknown output in 1,040 checks on
the RTL and the synthesised netlist; the stock flow routed the sequencer
with no violation, with setup and hold slacks of 8.39 and 0.61 ns at the
slow corner and 9.49 and 0.14 ns at the fast one, with a 5 % derate. The
flow synthesises its own 16-cell netlist, while the whole-circuit benches
simulate the project's 15-cell one.

### Run time

The clean-clone CI run above took 1,141 s (19 minutes) on this 8-core
machine and 116 CPU-minutes in all. With every core busy the whole circuit
takes 0.92 to 1.30 CPU-s per clock in the quarter and mean benches, on
trapezoidal integration, and 3.1 to 4.2 in the datavalid bench, which
simulates the sequencer's kit cells on Gear integration. The 640-clock tone
run took 636 CPU-s of transient (0.97 CPU-s per clock, 10.6 minutes) and
ended last. Machines of this kind differ by about 2 times in speed, so on a
slower one the tone run would take about 21 minutes, over the 15-minute
aim (signoff/pending). The clean-clone CI run of commit "README and
datasheet: PD held high through the supply ramp; what the power-down current
leaves out" (2026-12-25), on the same design and machine, took 1,345 s and
130 CPU-minutes: the tone run 761 CPU-s of transient (1.16 CPU-s per clock,
12.7 minutes), the quarter and mean benches 1.14 to 1.44 and the datavalid
bench 3.5 to 4.7 CPU-s per clock. By that run the tone run would take about
25 minutes on the slower machine. Magic extracts each finger as a transistor of its
own; the benches read the extraction with each transistor's fingers merged
into one multi-finger device.

### Noise estimates

The noise bench runs `.noise` on OTA1 and OTA2 (from their schematics) in
their phase-2 networks and refers their noise to the modulator input. Its
figures are estimates (ngspice devices are silent in transient), from the
CI run above.

| Figure (uV rms, 16 Hz to 4 kHz) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| OTA1 flicker | 8.2 | 7.7 | 8.1 | 8.5 |
| OTA1 in-band thermal | 2.2 | 1.7 | 2.4 | 2.5 |
| OTA1 sampled thermal | 7.9 | 6.8 | 8.2 | 8.9 |
| OTA1 in-band total | 11.6 | 10.4 | 11.8 | 12.5 |
| OTA2, at the modulator input | 2.2 | 1.9 | 2.2 | 2.4 |

OTA1's total is the root-sum-square of its three rows. OTA1 is referred to
the input with Cs1 and its top-plate stray read from int1's extraction
((524.8 + 46.7)/524.8 = 1.089).

### Simulation set-up

The quarter, mean and tone benches use trapezoidal integration, the KLU
solver, a 20 ns maximum time step and a charge tolerance of 1e-15 C,
without device bypass. The datavalid, pd and active benches, which are
short, keep Gear integration at a 5 ns step. The kit cells' internal nodes
hold about 1 fF (the kit's netlists have no junction areas), less charge
than ngspice's default tolerance of 10 fC, and with that default a long
step into a clock edge could throw the phase-1 latch into its other state.
Even at 1e-15 C the kit latch lost its state in 3 of 30 mismatch samples,
so the comparator's phase-1 latch is built of its own transistors, with
junction areas and wire on its stored nodes. Looser options (the default
tolerance, a 10 ns step and twice the default truncation tolerance) halved
the CPU time a clock but let a long step flip the whole comparator in one
of 12 mismatch samples, so they are not used. Trapezoidal integration at
the same tolerances halves the CPU time a clock against Gear at a 5 ns step
and moves each int1 step by about 5 uV rms (30-clock runs at tt,
2026-12-24). doc/failures.rst has the cases.

The quarter, mean and tone benches run the sequencer as its RTL in ngspice's
d_cosim (Icarus), with its outputs driven through kit buffers and its clock
and reset pins modelled by their Liberty capacitance. The datavalid, pd and
active benches, where start-up and power-down are judged, keep the
synthesised kit cells. Every whole-circuit bench prints its CPU seconds per
clock and checks that no state was lost: the decision the DAC used at each
clock, inferred from int1's step, against DOUT, each decision against the
sign of int2's output held at the strobe where that output exceeds 60 mV
(six sigma of the comparator's offset, so about three quarters of the
clocks are checked), the GCLK pulses against CLK, and the VALID edges.
Project rows hold these counts in every run. The active bench also fails
unless VALID rose once before its averaging window and GCLK fired in every
clock of it, and the pd bench fails if VALID rises.

## Known limitations

- The planted starved-OTA1 fault cannot be caught, so it is not in the
  fault list. At a tenth of its tail current OTA1 does not amplify, the
  model bench stops on its DC sweep, and signoff counts a bench that stops
  as no catch (signoff/pending).
- int1's drawn clock and reset trunks exceed Magic's antenna ratio (RST
  1,608 against 400), its dummy gates sit on the folding nodes, the fixed
  sinks are off one centroid by 4.1 um, and the finger merge misplaces the
  junction area of turned fingers. A redraw that repairs all four passed
  DRC, LVS and the int1 configuration but moved the model bench's fitted
  c2 - c1 at tt out of its 5 % check, for a reason not yet found, so it is
  not part of this design (signoff/pending).
- The model bench's characterisation takes more than its 2 CPU-minute aim
  a corner (signoff/pending).
- The comparator's lvt nfet pair resolves a 1 mV input only down to an
  input common mode of about 0.55 V at ss_cold. At a 0.4 V common mode the
  clkgen bench gets 5 of 9 decisions wrong there (CI run). In operation the
  common mode is held at VDD/2 by int2's CMFB.
- The bootstrap devices see up to 1.9 % over VDD for a fraction of a
  nanosecond, from the P1D drivers' overshoot and the settle bench's input
  step, so the settle bench's stress row is open (figures in
  signoff/pending). In steady state no device sees more than VDD. The
  boosted nodes also reverse-bias their wells by up to 3.2 V, which has not
  been checked against the kit's junction limits.
- The supply range reaches 1.98 V, while the kit's 1.8 V device models are
  valid to 1.95 V. The ff_hot corner runs at 1.98 V on those models.
- The settle deck probes int1's bootstrap nodes by their extracted names,
  so it runs only with int1 simulated from its layout, as both
  configurations do.
- Only int1 is drawn. Its settle row is met on the extracted int1 but stays
  open in signoff/tabis_int1.toml until the bias, clock generator and int2
  that the bench also simulates are drawn.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input around VDD/2, full scale ±1.0 V differential |
| VREFP, VREFN | input | VDD/2 + 0.5 V and VDD/2 - 0.5 V |
| VCM | input | VDD/2, output common mode of both integrators |
| IBIAS | input | 10 uA sourced into the macro |
| CLK | input | 1.024 MHz, 50% duty, high is the sampling phase |
| PD | input | power-down, active high, asynchronous. Hold PD high while VDD ramps up, and release it once VDD is within its range. The sequencer has no power-on reset: with PD low through the ramp, VALID rose before the integrators were reset, with their output common mode far outside its window. |
| DOUT | output | bitstream, 1 for a positive decision, changes after the rising edge of CLK and is read on its falling edge, 0 while VALID is low |
| VALID | output | data valid, rises 8 gated clocks after the synchronised release of PD |

## Building and testing

Two commands are used in a fresh clone:

- `make` netlists every xschem cell, synthesises the sequencer to
  sky130_fd_sc_hd cells, compiles its RTL for d_cosim, and runs the whole modulator at tt on a quarter-scale
  DC input. The mean bench prints the plain and corrected bitstream means.
- `make test` runs the unit tests of the measurement code and then
  `signoff run` whole on each configuration in signoff/.

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice with its d_cosim library for Icarus, xschem, Magic, Yosys, Icarus
Verilog, GNU make, GNU patch and Python 3 with NumPy (KLayout's Python
module for `make plots`). pytest is installed by
`.ci/run`. The SKY130 kit is read from `$PDK_ROOT`.

`signoff` judges the benches against the rows of the specification. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists every unmet
row and every part not built yet, with its reason.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| layout/ | the int1 layout script and the picture generator |
| spice/ | integrator levels, the top level and the sequencer's d_cosim view as plain SPICE |
| rtl/, synth/ | the sequencer in SystemVerilog and its synthesis to kit cells |
| benches/ | ngspice decks and their post-processing |
| model/ | the int1 characterisation and fits, the real-number model, its testbenches and runner |
| flow/ | the sequencer's stock OpenROAD flow, its constraints and timing script |
| meas/ | measurement code: bitstream mean, sinc3 and sine fit, settling error, spectrum, extracted capacitances |
| tests/ | unit tests, test inputs and planted bench bugs (cases/), planted circuit faults (faults/) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | cells and ports, design review, design failures, the crossings table, the datasheet and its plot generator |
