"""Compiles and runs the real-number model of the modulator under Icarus Verilog."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import bitmean, spectrum  # noqa: E402

MODEL = ROOT / "model" / "tabis_model.sv"
TESTBENCH = ROOT / "model" / "tabis_model_tb.sv"
REPLAY = ROOT / "model" / "int1_replay.sv"
SEQUENCER = ROOT / "rtl" / "tabis_seq.sv"

PARAM_NAMES = ("a1", "a2", "b2", "vref",
               *(f"g{i}" for i in range(10)),
               "c1", "c2", "c3", "c4", "k",
               "d10", "d11", "d12", "d30", "d31", "d32",
               "int2_leak", "int2_gain", "comp_offset", "comp_hysteresis",
               "ktc1_var", "ktc2_var", "ota1_thermal_var", "ota1_flicker", "ota2_thermal_var", "ota2_flicker",
               "fs")

# The corrected mean takes the design's a1 and reference, as the mean bench does
A1, VREF = 0.25, 1.0
FS = 1.024e6
TONE_CYCLES, TONE_CLOCKS = 31, 65536
FINISH = re.compile(r"^\S+: \$finish called at \d+ \(\S+\)$")


class ModelError(RuntimeError):
    """The model failed to compile or run, or wrote an unreadable record."""


# PARAMETER FILE

def ideal_params():
    """A plain loop: design coefficients, every error and noise term 0."""
    params = dict.fromkeys(PARAM_NAMES, 0.0)
    params.update(a1=A1, a2=0.5, b2=0.25, vref=VREF, int2_gain=1.0, fs=FS)
    return params


def write_params(params, path):
    """Writes the model's parameter file, one 'name value' a line, in the model's order."""
    missing = [name for name in PARAM_NAMES if name not in params]
    unknown = [name for name in params if name not in PARAM_NAMES]
    if missing or unknown:
        raise ValueError(f"parameters missing {missing}, unknown {unknown}")
    lines = []
    for name in PARAM_NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
        lines.append(f"{name} {value!r}\n")
    Path(path).write_text("".join(lines))
    return Path(path)


def read_params(path):
    """The parameter file as a dict, under the model's own rules."""
    params = {}
    for row, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path} line {row} is not 'name value'")
        name, text = words
        if name not in PARAM_NAMES:
            raise ValueError(f"{path} line {row} names unknown parameter '{name}'")
        if name in params:
            raise ValueError(f"{path} line {row} repeats '{name}'")
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(f"{path} line {row} has no finite value")
        params[name] = value
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise ValueError(f"{path} has no value for {missing}")
    return params


# BUILD AND RUN

def _check_call(command, what):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    unexpected = [line for line in lines if line.strip() and not FINISH.match(line)]
    if result.returncode != 0 or unexpected:
        raise ModelError(f"{what} failed (exit {result.returncode}):\n" + "\n".join(lines[-20:]))


def compile(folder):
    """Builds the model testbench and the int1 replay bench in folder; returns the testbench's image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for top, image in ((TESTBENCH, "tabis_model_tb.vvp"), (REPLAY, "int1_replay.vvp")):
        (folder / image).unlink(missing_ok=True)
        _check_call(["iverilog", "-g2012", "-o", folder / image, MODEL, top, SEQUENCER],
                    f"iverilog of {top.name}")
    return folder / "tabis_model_tb.vvp"


def read_state(path):
    """The testbench's state file: first_fall, v1_start, v1_end, int1_unconverged."""
    state = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}: unreadable line '{line}'")
        state[words[0]] = float(words[1])
    expected = {"first_fall", "v1_start", "v1_end", "int1_unconverged"}
    if set(state) != expected:
        raise ModelError(f"{path} holds {sorted(state)}, not {sorted(expected)}")
    return state


def simulate(params_path, folder, seed, clocks, settle, amplitude=0.0, frequency=0.0, offset=0.0,
             name="record", image=None):
    """One model run: decisions (0 and 1) of clocks clocks after VALID and settle, and the run's state.

    The input sampled at CLK fall n of the run (n from 0) is offset + amplitude
    sin(2 pi frequency n / fs), and state["first_fall"] is the fall of clock 0,
    the first once VALID is high. Fails when int1's fixed-point solution did
    not settle at some clock.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile(folder) if image is None else image
    bits_path, state_path = folder / f"{name}.txt", folder / f"{name}.state"
    for stale in (bits_path, state_path):
        stale.unlink(missing_ok=True)
    _check_call(["vvp", "-n", image, f"+params={params_path}", f"+seed={int(seed)}", f"+clocks={int(clocks)}",
                 f"+settle={int(settle)}", f"+amplitude={float(amplitude)!r}",
                 f"+frequency={float(frequency)!r}", f"+offset={float(offset)!r}", f"+out={bits_path}", f"+state={state_path}"], f"model run {name}")
    bits = (spectrum.read_bitstream(bits_path) > 0).astype(int)
    if bits.size != clocks:
        raise ModelError(f"{bits_path}: {bits.size} decisions, {clocks} expected")
    state = read_state(state_path)
    if state["int1_unconverged"] != 0:
        raise ModelError(f"{name}: int1's static solution did not settle in {int(state['int1_unconverged'])} "
                         "clocks, so v1 left the range of the fit")
    return bits, state


def noise_draws(params_path, count, folder, seed):
    """count Gaussian draws of the model's noise source and count samples of OTA1's flicker (V)."""
    folder = Path(folder)
    image = compile(folder)
    out = folder / "draws.txt"
    out.unlink(missing_ok=True)
    _check_call(["vvp", "-n", image, f"+params={params_path}", f"+seed={int(seed)}", f"+draws={int(count)}",
                 f"+out={out}"], "noise draws")
    table = np.loadtxt(out, ndmin=2)
    if table.shape != (count, 2):
        raise ModelError(f"{out}: shape {table.shape}, not ({count}, 2)")
    return table[:, 0], table[:, 1]


# FIGURES

def tone_cycles(clocks):
    """Cycles of the coherent tone in a record: 31 in 65536 clocks, the nearest odd count otherwise."""
    cycles = 2 * int(round((TONE_CYCLES * clocks / TONE_CLOCKS - 1) / 2)) + 1
    if cycles < 2 * spectrum.LOBE + 1:
        raise ValueError(f"{clocks} clocks are too few for the default tone, so its cycles must be given")
    return cycles


def sweep(params_path, amplitudes_dbfs, folder, seed, clocks=65536, settle=1024, cycles=None):
    """SNDR, SNR and THD of the model at each tone amplitude (dBFS), one run each."""
    folder = Path(folder)
    fs = read_params(params_path)["fs"]
    cycles = tone_cycles(clocks) if cycles is None else int(cycles)
    image = compile(folder)
    points = []
    for index, level in enumerate(amplitudes_dbfs):
        name = f"tone_{index:02d}"
        before = os.times()
        bits, _ = simulate(params_path, folder, seed, clocks, settle,
                           amplitude=spectrum.FULL_SCALE * 10.0 ** (level / 20.0),
                           frequency=cycles * fs / clocks, name=name, image=image)
        after = os.times()
        figures = spectrum.analyse(2.0 * bits - 1.0, cycles, fs)
        points.append({"amplitude_dbfs": float(level),
                       **{key: float(figures[key]) for key in ("sndr_db", "snr_db", "thd_db", "signal_dbfs")},
                       "bitstream": str(folder / f"{name}.txt"), "cycles": cycles, "fs": fs,
                       "cpu_s": (after.children_user + after.children_system
                                 - before.children_user - before.children_system)})
    return points


def write_spectrum(point, path):
    """The windowed spectrum of a sweep point's bitstream, frequency_hz,power_dbfs a bin up to fs/2."""
    figures = spectrum.analyse(spectrum.read_bitstream(point["bitstream"]), point["cycles"], point["fs"])
    np.savetxt(path, np.column_stack([figures["frequency_hz"], figures["power_dbfs"]]), delimiter=",",
               header="frequency_hz,power_dbfs", comments="", fmt="%.6g")


def dc_mean(params_path, vin, folder, seed, settle=32, window=256):
    """Corrected bitstream mean at a DC input (V), over window clocks after VALID and settle."""
    bits, state = simulate(params_path, folder, seed, window, settle, offset=vin, name="mean")
    return bitmean.corrected_mean(bits, state["v1_start"], state["v1_end"], A1, VREF)


def replay(params_path, pairs, folder):
    """int1's state after each (v_start, step, decision), through the model's own int1_step."""
    pairs = np.asarray(pairs, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 3 or pairs.shape[0] == 0:
        raise ValueError("pairs must be a non-empty list of (v_start, step, decision)")
    if not np.all(np.isfinite(pairs)):
        raise ValueError("pairs hold a value that is not finite")
    folder = Path(folder)
    compile(folder)
    source, out = folder / "pairs.txt", folder / "v_end.txt"
    out.unlink(missing_ok=True)
    np.savetxt(source, pairs, fmt="%.12e")
    _check_call(["vvp", "-n", folder / "int1_replay.vvp", f"+params={params_path}", f"+pairs={source}",
                 f"+out={out}"], "int1 replay")
    lines = out.read_text().split("\n")
    if lines[-3:] != [f"pairs {len(pairs)}", "int1_unconverged 0", ""]:
        raise ModelError(f"{out}: the replay did not end with 'pairs {len(pairs)}' and settled steps")
    return np.array([float(line) for line in lines[:-3]])
