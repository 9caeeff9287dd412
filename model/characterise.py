"""Settling-error characterisation of int1 at one corner, its fit, and the model's peak SNDR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import noise as noise_bench  # noqa: E402
from common import CLOCK_PERIOD, command_deck, cpu_seconds, load, report, run_dir, run_ngspice  # noqa: E402
from meas import extracted, loop, noise, waves  # noqa: E402

A1, A2, B2, VREF = 0.25, 0.5, 0.25, 1.0
FS, OSR = 1.024e6, 128
BOLTZMANN = 1.380649e-23
HALF = CLOCK_PERIOD / 2
V1_LEAD = 2e-9
EDGE = 1e-9

# SCHEDULE
# Phase 1 is stretched so that int1's hold loop settles fully; phase 2 keeps its normal length, so
# the held value carries whatever charge phase 2 left behind, as in the running loop.
LONG = 1e-6
STEPS = (-1.9, -1.5, -1.0, -0.5, 0.5, 1.0, 1.5, 1.9)
STARTS = (-0.8, -0.4, 0.0, 0.4, 0.8)
SWING = 0.85
CLOCKS = 34
RESET_CLOCKS = 2
QUARTER_INPUT = 0.25
QUARTER_CLOCKS = 12

# FITS
G_ORDER = 9
G_RANGE = 1.1
DYNAMIC_TERMS = [(i, j) for i in (1, 3) for j in (0, 1, 2)]
STEP_TOLERANCE = 0.25
RATIO_TOLERANCE = 0.05

# CAPACITORS
# MIM units of 7.76 um square, 125 fF each at the kit's typical area capacitance
UNIT = 125e-15
CS2, CD2, CF2 = 2 * UNIT, UNIT, 4 * UNIT

# MODEL SWEEP
AMPLITUDES_DBFS = (-20.0, -12.0, -6.0, -4.0, -3.0, -2.5, -2.0, -1.5, -1.0)
SEED = 1


# SCHEDULES

def decision_for(step):
    """Input and decision that make a step: the DAC subtracts y vref, so a positive step needs y = -1."""
    y = -1 if step > 0 else 1
    return step + y * VREF, y


def schedule(count=CLOCKS):
    """(input, decision) a clock, each step chosen to cover the least-seen pair of start and step."""
    seen = {}
    clocks, state = [], 0.0
    for _ in range(count):
        nearest = min(STARTS, key=lambda start: abs(start - state))
        allowed = [step for step in STEPS if abs(state + A1 * step) <= SWING]
        # Toward the start that has been seen least, among the least-seen pairs
        least = min(seen.get((nearest, step), 0) for step in allowed)
        candidates = [step for step in allowed if seen.get((nearest, step), 0) == least]
        visits = {start: sum(n for (s, _), n in seen.items() if s == start) for start in STARTS}
        step = min(candidates, key=lambda step: (visits[min(STARTS, key=lambda s: abs(s - state - A1 * step))],
                                                 abs(step)))
        seen[(nearest, step)] = seen.get((nearest, step), 0) + 1
        clocks.append(decision_for(step))
        state += A1 * step
    return clocks


def quarter_schedule(count=QUARTER_CLOCKS):
    """The decisions of an ideal loop at the quarter-scale input, from reset."""
    return [(QUARTER_INPUT, int(y)) for y in loop.decisions(np.full(count, QUARTER_INPUT), VREF)]


# DECK

def pwl(name, nodes, points):
    text = " ".join(f"{t * 1e9:.3f}n {v}" for t, v in points)
    return f"{name} {nodes} pwl({text})"


def deck(clocks, reset_clocks=RESET_CLOCKS):
    level = {False: "0", True: "{vdd}"}
    t = 100e-9
    clk, decision, reset = [(0, "0"), (t, "0")], [(0, "0")], [(0, "{vdd}")]
    inp, inn = [(0, "{vdd/2}")], [(0, "{vdd/2}")]
    plan = [(0.0, -1, True)] * reset_clocks + [(u, y, False) for u, y in clocks]
    for index, (u, y, in_reset) in enumerate(plan):
        high = HALF if in_reset else LONG
        clk += [(t + EDGE, "{vdd}"), (t + high, "{vdd}"), (t + high + EDGE, "0")]
        decision += [(t + 100e-9, decision[-1][1]), (t + 100e-9 + EDGE, level[y > 0])]
        reset += [(t + 50e-9, reset[-1][1]), (t + 50e-9 + EDGE, level[in_reset])]
        t += high
        following = plan[index + 1][0] if index + 1 < len(plan) else 0.0
        inp += [(t + 100e-9, inp[-1][1]), (t + 100e-9 + EDGE, f"{{vdd/2+{following / 2:.6f}}}")]
        inn += [(t + 100e-9, inn[-1][1]), (t + 100e-9 + EDGE, f"{{vdd/2-{following / 2:.6f}}}")]
        t += HALF
        clk.append((t, "0"))
    # one more phase 1 to hold the last step
    clk += [(t + EDGE, "{vdd}"), (t + LONG, "{vdd}"), (t + LONG + EDGE, "0")]
    stop = t + LONG + 100e-9
    return f"""* TABIS model: int1 settling characterisation
* chgtol sits below the charge of a kit cell's internal node, as in every deck with kit latches
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/tabis_int2.spice
.option num_threads=1 method=gear klu chgtol=1e-15
vdd vdd_s 0 {{vdd}}
rvdd vdd_s vdd 1
vss vss 0 0
vrefp vrefp_s 0 {{vdd/2+0.5}}
rrefp vrefp_s vrefp 100
vrefn vrefn_s 0 {{vdd/2-0.5}}
rrefn vrefn_s vrefn 100
vcm vcm_s 0 {{vdd/2}}
rcm vcm_s vcm 100
ibias 0 ibias 10u
ribias ibias 0 10meg
{pwl("vclk", "clk_s 0", clk)}
{pwl("vy", "y_s 0", decision)}
{pwl("vrst", "rst_s 0", reset)}
{pwl("vinp", "inp_s 0", inp)}
{pwl("vinn", "inn_s 0", inn)}
rclk clk_s clk 50
ry y_s y 50
rrst rst_s rstin 50
rinp inp_s inp 1k
rinn inn_s inn 1k
vrun run_s 0 {{vdd}}
rrun run_s run 50
xyb y vss vss vdd vdd yb sky130_fd_sc_hd__inv_1
xbias vdd vss ibias run vbp vbpc vbnc vbn tabis_bias
xclk vdd vss clk run rstin y yb clkb gclk p1 p1b p1d p1db p2 p2b p2d p2db stb
+ dpp_b dpn dnp_b dnn rst rstb tabis_clkgen
xint1 vdd vss inp inn vrefp vrefn vcm o1p o1n vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b dpp_b dpn dnp_b dnn rst rstb tabis_int1
xint2 vdd vss o1p o1n vrefp vrefn vcm o2p o2n vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db dpp_b dpn dnp_b dnn rst rstb tabis_int2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk p2 o1p o1n inp inn vrefp vrefn
tran 1n {stop * 1e6:.4f}u 0 5n
rusage trantime
wrdata characterise.txt v(clk) v(p2) v(o1p) v(o1n) v(inp) v(inn) v(vrefp) v(vrefn)
.endc
.end
"""


# MEASUREMENT

def measure(clocks, reset_clocks, folder):
    """Step, start, held value, value at the normal phase length, decision and the change of the
    input being sampled, one row a clock.

    Fails when a P2 pulse is missing or extra, or when a step's sign or size is not the
    one commanded, so a lost decision cannot enter the fit.
    """
    data = load("characterise.txt", ["v(clk)", "v(p2)", "v(o1p)", "v(o1n)", "v(inp)", "v(inn)",
                                     "v(vrefp)", "v(vrefn)"], folder)
    time = data["time"]
    level = float(np.max(data["v(clk)"])) / 2
    rise = waves.crossings(time, data["v(clk)"], level, "rise")
    fall = waves.crossings(time, data["v(clk)"], level, "fall")
    total = reset_clocks + len(clocks)
    if rise.size != total + 1 or fall.size != total + 1:
        raise waves.WaveError(f"expected {total + 1} clocks, found {rise.size} rises and {fall.size} falls")
    pulses = waves.crossings(time, data["v(p2)"], level, "rise")
    pulses = pulses[pulses < fall[total]]
    if pulses.size != total:
        raise waves.WaveError(f"{pulses.size} P2 pulses for {total} clocks")
    v1 = data["v(o1p)"] - data["v(o1n)"]

    def at(signal, t):
        return float(waves.sample(time, signal, t)[0])

    rows = []
    for k in range(reset_clocks, total):
        u, y = clocks[k - reset_clocks]
        sampled = at(data["v(inp)"] - data["v(inn)"], fall[k] - V1_LEAD)
        following = at(data["v(inp)"] - data["v(inn)"], fall[k + 1] - V1_LEAD)
        reference = at(data["v(vrefp)"] - data["v(vrefn)"], rise[k + 1] - V1_LEAD)
        step = sampled - y * reference
        start = at(v1, fall[k] - V1_LEAD)
        normal = at(v1, rise[k + 1] + HALF - V1_LEAD)
        held = at(v1, fall[k + 1] - V1_LEAD)
        moved = held - start
        if np.sign(moved) != np.sign(step) or abs(moved - A1 * step) > STEP_TOLERANCE * A1 * abs(step):
            raise waves.WaveError(f"clock {k}: int1 moved {moved:.4g} V for a commanded step of {step:.4g} V")
        rows.append((step, start, held, normal, y, following - sampled))
    return np.array(rows)


def read_static(folder, names, column_in, column_out):
    """Differential input against output of an OTA's DC sweeps, ordered by output."""
    gate, output = [], []
    for name in names:
        # a sweep toward the negative rail runs backwards, which the waveform reader refuses
        path = folder / name
        try:
            header = path.read_text().split("\n", 1)[0].split()
            values = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise waves.WaveError(f"cannot read {path}: {error}") from error
        if column_in not in header or column_out not in header or values.shape[1] != len(header) \
                or values.shape[0] < 10 or not np.all(np.isfinite(values)):
            raise waves.WaveError(f"{path} is not a DC sweep of {column_in} and {column_out}")
        gate.append(values[:, header.index(column_in)])
        output.append(values[:, header.index(column_out)])
    gate, output = np.concatenate(gate), np.concatenate(output)
    order = np.argsort(output)
    return output[order], gate[order]


def dc_gain(output, gate):
    centre = np.argmin(np.abs(output))
    window = slice(max(centre - 5, 0), centre + 6)
    slope = np.polyfit(output[window], gate[window], 1)[0]
    if slope == 0:
        raise ValueError("OTA output does not move with its input")
    return abs(1.0 / slope)


# FITS

def fit_curve(output, gate, order=G_ORDER, span=G_RANGE):
    """Polynomial g(v) of the summing-node voltage in the output, over +-span."""
    inside = np.abs(output) <= span
    if output.min() > -span or output.max() < span:
        raise ValueError(f"the DC sweep reaches only {output.min():.3f} to {output.max():.3f} V, not +-{span} V")
    coefficients = np.polynomial.polynomial.polyfit(output[inside], gate[inside], order)
    residual = gate[inside] - np.polynomial.polynomial.polyval(output[inside], coefficients)
    return coefficients, float(np.max(np.abs(residual)))


def curve(coefficients):
    return lambda v: np.polynomial.polynomial.polyval(v, coefficients)


def fit_static(step, start, held, decision, feed, g, full=True):
    """held - start - a1 step = c2 g(held) - c1 g(start) + c3 step + c4 y + k + e feed.

    c4 is the DAC's own charge error per decision. e is the input's feedthrough onto the held
    output while the next input is sampled (feed is that input's change); it leaves with the
    next transfer, so it is fitted to keep it out of the other terms but is not part of the
    loop's state. A DC input makes the step a function of y and leaves feed at zero, so without
    full the fit leaves c4 and e at zero and c3 and k carry them. Returns (c1, c2, c3, c4, k, e),
    the rms residual, the error and the fit.
    """
    error = held - start - A1 * step
    columns = [-g(start), g(held), step, decision, np.ones_like(step), feed]
    used = [0, 1, 2, 3, 4, 5] if full else [0, 1, 2, 4]
    basis = np.column_stack([columns[index] for index in used])
    if step.size < basis.shape[1] + 2:
        raise ValueError("too few clocks for the static fit")
    solved, *_ = np.linalg.lstsq(basis, error, rcond=None)
    coefficients = np.zeros(len(columns))
    coefficients[used] = solved
    residual = error - basis @ solved
    return coefficients, float(np.sqrt(np.mean(residual ** 2))), error, basis @ solved


def fit_dynamic(step, start, error, terms=DYNAMIC_TERMS):
    """error = sum d_ij step^i start^j over odd powers of the step; returns the d_ij and the rms residual."""
    basis = np.column_stack([step ** i * start ** j for i, j in terms])
    coefficients, *_ = np.linalg.lstsq(basis, error, rcond=None)
    residual = error - basis @ coefficients
    return dict(zip(terms, coefficients)), float(np.sqrt(np.mean(residual ** 2))), basis @ coefficients


def solve_static(start, step, decision, g, c1, c2, c3, c4, k, passes=8):
    """The settled value of the static form by fixed-point iteration, as the model solves it."""
    end = start + A1 * step
    for _ in range(passes):
        end = start + A1 * step + c3 * step + c4 * decision + c2 * g(end) - c1 * g(start) + k
    return end


# NOISE

def ota_noise(folder, celsius, referral):
    """OTA1 at the modulator input and OTA2 at int2's input, from the noise bench's deck."""
    noise_bench.check_solver(folder / "run.log")
    noise_bench.check_operating_point(folder / "noise_op.txt")
    ota1 = noise.read_spectra(folder / "noise_ota1.txt")
    ota2 = noise.read_spectra(folder / "noise_ota2.txt")
    first = noise_bench.measure_ota(ota1, noise_bench.OTA1_BLOCKS, referral)
    second = noise_bench.measure_ota(ota2, noise_bench.OTA2_BLOCKS, noise_bench.INT2_REFERRAL)
    gain = ota1["onoise_spectrum"] / ota1["inoise_spectrum"]
    flicker, thermal = noise.split(ota1, noise_bench.OTA1_BLOCKS)
    density = referral * np.sqrt(flicker + thermal) / gain
    return first, second, (ota1["frequency"], density)


def noise_params(figures):
    """Model noise terms from in-band figures: white per-sample variance and a 1/f level."""
    band = math.log(noise_bench.BAND[1] / noise_bench.BAND[0])
    white = 1e-12 * (figures["thermal_uv"] ** 2 + figures["sampled_uv"] ** 2)
    return white * OSR, 1e-12 * figures["flicker_uv"] ** 2 / band


# RUNS

def run_transient(clocks, folder):
    log = run_ngspice(deck(clocks), "characterise", folder)
    return measure(clocks, RESET_CLOCKS, folder), cpu_seconds(log)


def run_static(folder):
    run_ngspice(command_deck("static.sp", "model"), "static", folder)
    return (read_static(folder, ["static_ota1_up.txt", "static_ota1_down.txt"], "in1", "out1"),
            read_static(folder, ["static_ota2.txt"], "in2", "out2"))


def characterise(clocks, folder, celsius, with_noise=True, full=True):
    """Every fit at this corner, the parameters of the model, and the figures to print."""
    (out1, gate1), (out2, gate2) = run_static(folder)
    g_coefficients, g_residual = fit_curve(out1, gate1)
    g = curve(g_coefficients)
    gain2 = dc_gain(out2, gate2)

    rows, cpu = run_transient(clocks, folder)
    step, start, held, normal, decision, feed = rows.T
    (c1, c2, c3, c4, k, feedthrough), static_residual, static_error, static_fit = \
        fit_static(step, start, held, decision, feed, g, full)
    dynamic, dynamic_residual, dynamic_fit = fit_dynamic(step, start, normal - held,
                                                         DYNAMIC_TERMS if full else [(1, 0), (1, 1), (1, 2)])

    caps = extracted.int1_capacitors(Path(os.environ["SIGNOFF_NETLIST"]), UNIT)
    expected = (caps["cs"] + caps["top"]) / caps["cf"]
    referral = (caps["cs"] + caps["top"]) / caps["cs"]

    kelvin = celsius + 273.15
    params = {"a1": A1, "a2": A2, "b2": B2, "vref": VREF, "fs": FS,
              **{f"g{i}": float(value) for i, value in enumerate(g_coefficients)},
              "c1": c1, "c2": c2, "c3": c3, "c4": c4, "k": k,
              **{f"d{i}{j}": float(dynamic.get((i, j), 0.0)) for i, j in DYNAMIC_TERMS},
              # OTA2's finite gain: the island's charge, (Cs2 + Cd2)/Cf2 of its summing-node
              # voltage, leaks each clock, and about twice that scales its input terms
              "int2_leak": (CS2 + CD2) / CF2 / gain2, "int2_gain": 1.0 - 2.0 / gain2,
              # The loop's two integrators hold the comparator's offset and hysteresis ahead of
              # it, so they are left out
              "comp_offset": 0.0, "comp_hysteresis": 0.0,
              "ktc1_var": 4 * BOLTZMANN * kelvin / caps["cs"],
              "ktc2_var": 4 * BOLTZMANN * kelvin * (CS2 + CD2) / CS2 ** 2,
              "ota1_thermal_var": 0.0, "ota1_flicker": 0.0, "ota2_thermal_var": 0.0, "ota2_flicker": 0.0}

    figures = {"points": len(rows), "step_min_v": step.min(), "step_max_v": step.max(),
               "start_min_v": start.min(), "start_max_v": start.max(),
               "g_residual_uv": 1e6 * g_residual, "ota1_gain_db": 20 * math.log10(dc_gain(out1, gate1)),
               "ota2_gain_db": 20 * math.log10(gain2),
               "static_c1": c1, "static_c2": c2, "static_c3": c3, "static_c4_uv": 1e6 * c4,
               "static_k_uv": 1e6 * k, "feedthrough_uv_per_v": 1e6 * feedthrough,
               "static_residual_uv": 1e6 * static_residual,
               "static_error_peak_uv": 1e6 * np.max(np.abs(static_error)),
               "ratio_fit": c2 - c1, "ratio_extracted": expected,
               "top_plate_stray_ff": 1e15 * caps["top"],
               "dynamic_residual_uv": 1e6 * dynamic_residual,
               "dynamic_error_peak_uv": 1e6 * np.max(np.abs(normal - held)),
               "transient_cpu_s": cpu}
    if full and abs(figures["ratio_fit"] / expected - 1) > RATIO_TOLERANCE:
        raise ValueError(f"c2 - c1 = {c2 - c1:.4f} against (Cs1 + Ct)/Cf1 = {expected:.4f} from the extraction")

    density = None
    if with_noise:
        sub = folder / "noise"
        sub.mkdir(exist_ok=True)
        run_ngspice(command_deck("noise.sp"), "run", sub)
        first, second, density = ota_noise(sub, celsius, referral)
        params["ota1_thermal_var"], params["ota1_flicker"] = noise_params(first)
        params["ota2_thermal_var"], params["ota2_flicker"] = noise_params(second)
        figures.update({f"ota1_{name}": first[name] for name in ("flicker_uv", "thermal_uv", "sampled_uv")})
        figures.update({f"ota2_{name}": second[name] for name in ("flicker_uv", "thermal_uv", "sampled_uv")})

    records = {"settling": (step, start, normal - held, dynamic_fit),
               "static_points": (step, start, held, static_error, static_fit),
               "static": (out1, gate1), "density": density}
    return params, figures, records


def inband_uv(variance):
    return 1e6 * math.sqrt(variance / OSR)


def write_records(folder, records):
    step, start, error, fit = records["settling"]
    np.savetxt(folder / "settling.csv", np.column_stack([step, start, 1e6 * error, 1e6 * fit]),
               delimiter=",", header="step_v,start_v,error_uv,fit_uv", comments="", fmt="%.6g")
    step, start, held, error, fit = records["static_points"]
    np.savetxt(folder / "static_points.csv", np.column_stack([step, start, held, 1e6 * error, 1e6 * fit]),
               delimiter=",", header="step_v,start_v,settled_v,error_uv,fit_uv", comments="", fmt="%.6g")
    output, gate = records["static"]
    np.savetxt(folder / "static.csv", np.column_stack([output, gate]), delimiter=",",
               header="output_v,gate_v", comments="", fmt="%.6g")
    if records["density"] is not None:
        freq, density = records["density"]
        np.savetxt(folder / "noise_ota1.csv", np.column_stack([freq, 1e9 * density]), delimiter=",",
                   header="frequency_hz,input_nv_rthz", comments="", fmt="%.6g")


def main():
    folder = run_dir()
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None or "SIGNOFF_NETLIST" not in os.environ:
        sys.exit("SIGNOFF_TEMP and SIGNOFF_NETLIST must be set")
    try:
        params, figures, records = characterise(schedule(), folder, float(celsius))
    except (ValueError, waves.WaveError, noise.NoiseError) as error:
        sys.exit(f"model: {error}")
    write_records(folder, records)
    for name, value in figures.items():
        report(name, value)

    print("model: kT/C and OTA noise are estimates (kT/C from the capacitor sizes, OTA noise from .noise "
          "at the phase-2 operating point); the comparator's offset and hysteresis are left out")
    report("ktc1_inband_uv", inband_uv(params["ktc1_var"]))
    report("ktc2_inband_uv_at_int2", inband_uv(params["ktc2_var"]))
    report("ota1_inband_uv", 1e6 * math.sqrt(params["ota1_thermal_var"] / OSR
                                             + params["ota1_flicker"] * math.log(noise_bench.BAND[1] /
                                                                                 noise_bench.BAND[0])))
    import run as model_run

    path = folder / "params.txt"
    model_run.write_params(params, path)
    points = model_run.sweep(path, AMPLITUDES_DBFS, folder / "sweep", SEED)
    best = max(points, key=lambda point: point["sndr_db"])
    with open(folder / "sweep.csv", "w") as handle:
        handle.write("amplitude_dbfs,sndr_db,snr_db,thd_db\n")
        for point in points:
            handle.write(f"{point['amplitude_dbfs']},{point['sndr_db']:.3f},{point['snr_db']:.3f},"
                         f"{point['thd_db']:.3f}\n")
    model_run.write_spectrum(best, folder / "spectrum.csv")

    ideal = folder / "ideal.txt"
    model_run.write_params(model_run.ideal_params(), ideal)
    quantisation = model_run.sweep(ideal, [best["amplitude_dbfs"]], folder / "ideal", SEED)[0]
    report("peak_amplitude_dbfs", best["amplitude_dbfs"])
    report("snr_db", best["snr_db"])
    report("thd_db", best["thd_db"])
    report("ideal_sndr_db", quantisation["sndr_db"])
    report("sndr_peak_db", best["sndr_db"])


if __name__ == "__main__":
    main()
