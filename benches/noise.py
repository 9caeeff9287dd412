"""In-band noise estimates of OTA1 and OTA2 from the noise bench's .noise runs."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from common import A1, report, run_dir
from meas import extracted, noise, waves

FS = 1.024e6
OSR = 128
BAND = (16.0, FS / (2 * OSR))
BOLTZMANN = 1.380649e-23
OP_LIMIT_V = 0.05
PROBE_BAND = (10.0, 1e5)
PROBE_TOLERANCE = 0.1
TAIL_SHARE = 0.01
LOOP_TOLERANCE = 0.1

# REFERRAL TO THE MODULATOR INPUT
# At the end of phase 2 the switch takes away the top-plate island's charge, (Cs + Ct) times the
# summing-node voltage, where phase 1 left Cs times the input; so an OTA's noise at its summing node
# counts against its integrator's input by (Cs + Ct)/Cs, with Cd2 added for int2. The 1/beta gain of
# the closed loop does not apply: the output noise of the hold phase is not stored. OTA2's figure then
# goes back through int1's gain, a1 z^-1/(1 - z^-1), to the modulator input. Cs1 and its top-plate
# stray come from int1's extracted netlist, named on the command line. The switch junctions on the top
# plate are not in the extraction, so int1's referral errs low by their 4 fF or so, under 1 %. int2 is
# not drawn: its 6 fF of wiring and junctions is an estimate.
UNIT = 125e-15
CS2, CD2, CT2 = 2 * UNIT, UNIT, 6e-15
INT2_REFERRAL = (CS2 + CD2 + CT2) / CS2

OTA1_BLOCKS = {"xota1", "xcmfb1", "xbias"}
OTA2_BLOCKS = {"xota2", "xcmfb2", "xbias"}
OP_NAMES = ["out_dm1_v", "out_cm1_v", "sum_cm1_v", "out_dm2_v", "out_cm2_v", "sum_cm2_v"]


def int1_referral(netlist):
    """OTA1's referral, (Cs1 + Ct1)/Cs1, and the capacitances behind it, from int1's extraction."""
    caps = extracted.int1_capacitors(netlist, UNIT)
    return (caps["cs"] + caps["top"]) / caps["cs"], caps


def int1_gain_referral(freq):
    return noise.integrator_referral(freq, FS, A1)


def measure_ota(columns, blocks, referral, weight=None):
    """Noise figures of one OTA from its spectrum at its sampling capacitor's top plate.

    Flicker and thermal are integrated over the band at the modulator input.
    The sampled part assumes that phase 2 settles, so the OTA's thermal noise
    on the top plate is white-sampled with the variance of its whole spectrum,
    folded flat into 0 to fs/2. It holds the in-band white noise too, so the
    total counts that twice and errs high by about fs / (2 * noise bandwidth).
    """
    noise.check_sum(columns)
    freq = columns["frequency"]
    if np.any(columns["inoise_spectrum"] <= 0):
        raise noise.NoiseError("input-referred spectrum is not positive")
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    in_band = (freq >= BAND[0]) & (freq <= BAND[1])
    if not np.all(np.abs(gain[in_band] - 1) < LOOP_TOLERANCE):
        raise noise.NoiseError("the top plate does not follow the OTA input in band: the loop is not closed")
    flicker, thermal = noise.split(columns, blocks)
    flicker_in, thermal_in = np.sqrt(flicker) / gain, np.sqrt(thermal) / gain
    shaping = np.ones_like(freq) if weight is None else weight(freq)
    figures = {
        "flicker_uv": 1e6 * noise.band_rms(freq, referral * shaping * flicker_in, *BAND),
        "thermal_uv": 1e6 * noise.band_rms(freq, referral * shaping * thermal_in, *BAND),
    }
    white = noise.white_level(freq, thermal_in, *BAND)
    figures["white_nv"] = 1e9 * white
    figures["corner_khz"] = 1e-3 * noise.corner(freq, flicker_in, white)
    figures["loop_bw_mhz"] = 1e-6 * noise.bandwidth_3db(freq, gain)

    variance = noise.total_power(freq, np.sqrt(thermal), TAIL_SHARE)
    figures["noise_bw_mhz"] = 1e-6 * noise.noise_bandwidth(freq, np.sqrt(thermal),
                                                           noise.white_level(freq, np.sqrt(thermal), *BAND),
                                                           TAIL_SHARE)
    figures["sampled_uv"] = 1e6 * noise.sampled_inband_rms(variance * referral ** 2, FS, BAND[1], weight)
    figures["inband_uv"] = math.sqrt(figures["flicker_uv"] ** 2 + figures["thermal_uv"] ** 2
                                     + figures["sampled_uv"] ** 2)
    return figures


def check_solver(log):
    text = log.read_text(errors="replace") if log.exists() else ""
    solvers = re.findall(r"Using (\S+).* as Direct Linear Solver", text)
    if not solvers or any(solver.upper() != "SPARSE" for solver in solvers):
        raise noise.NoiseError(f"{log}: every analysis must use the Sparse solver, found {solvers or 'none'}")


def check_operating_point(path):
    table = waves.read_wrdata(path, OP_NAMES + ["probe_ohm"])
    if table["probe_ohm"].size != 1:
        raise noise.NoiseError(f"{path} must hold one operating point")
    columns = {name: float(values[0]) for name, values in table.items()}
    for name in OP_NAMES:
        if abs(columns[name]) > OP_LIMIT_V:
            raise noise.NoiseError(f"operating point wrong: {name} = {columns[name]:.4g} V")
    if not columns["probe_ohm"] > 0:
        raise noise.NoiseError("probe resistor has no resistance")
    return columns


def probe_ratio(columns, ohms, celsius):
    """Thermal noise power of the kit poly resistor against 4kTR."""
    noise.check_sum(columns)
    flicker, thermal = noise.split(columns, {"xrprobe"})
    level = noise.white_level(columns["frequency"], np.sqrt(thermal), *PROBE_BAND)
    return level ** 2 / (4 * BOLTZMANN * (celsius + 273.15) * ohms)


def resistors(columns, blocks):
    """Resistors of the named blocks with a thermal generator, and those without one."""
    names = {device for device, _, _ in noise.parts(columns) if device.startswith("r.") and
             noise.block_of(device) in blocks}
    noisy = {device for device, component, _ in noise.parts(columns) if device in names and component == "thermal"}
    return sorted(noisy), sorted(names - noisy)


def measure(folder, celsius, netlist):
    referral, caps = int1_referral(netlist)
    check_solver(folder / "run.log")
    point = check_operating_point(folder / "noise_op.txt")
    ota1 = noise.read_spectra(folder / "noise_ota1.txt")
    ota2 = noise.read_spectra(folder / "noise_ota2.txt")
    probe = noise.read_spectra(folder / "noise_probe.txt")

    figures = {f"ota1_{name}": value for name, value in measure_ota(ota1, OTA1_BLOCKS, referral).items()}
    figures.update({f"ota2_{name}": value for name, value in
                    measure_ota(ota2, OTA2_BLOCKS, INT2_REFERRAL, int1_gain_referral).items()})
    ratio = probe_ratio(probe, point["probe_ohm"], celsius)
    if abs(ratio - 1) > PROBE_TOLERANCE:
        raise noise.NoiseError(f"kit poly resistor makes {ratio:.3g} times 4kTR of thermal noise")
    figures["probe_noise_ratio"] = ratio

    quiet = [device for columns, blocks in ((ota1, OTA1_BLOCKS), (ota2, OTA2_BLOCKS))
             for device in resistors(columns, blocks)[1]]
    if quiet:
        raise noise.NoiseError(f"resistors without thermal noise: {' '.join(quiet)}")
    for name, value in figures.items():
        if not (math.isfinite(value) and value > 0):
            raise noise.NoiseError(f"{name} = {value} is not a positive noise figure")
    figures["ota1_referral"] = referral
    figures["cs1_top_stray_ff"] = 1e15 * caps["top"]
    return figures, point, len(resistors(ota1, OTA1_BLOCKS)[0])


def main():
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        sys.exit("SIGNOFF_TEMP is not set")
    if len(sys.argv) != 2:
        sys.exit("usage: noise.py INT1_EXTRACTED_NETLIST")
    netlist = Path(sys.argv[1])
    try:
        figures, point, count = measure(run_dir(), float(celsius), netlist)
    except (noise.NoiseError, ValueError) as error:
        sys.exit(f"noise: {error}")
    print("noise: every figure is an estimate from .noise at the phase-2 operating point "
          "(devices make no noise in transient); uV rms at the modulator input over 16 Hz to 4 kHz, "
          "white level at the OTA input")
    print(f"noise: referral {figures['ota1_referral']:.4g} for OTA1 (Cs1 top-plate stray "
          f"{figures['cs1_top_stray_ff']:.3g} fF from {netlist}), {INT2_REFERRAL:.4g} through int1's gain for OTA2; "
          f"{count} resistors in OTA1's bias and CMFB, kit poly resistor checked against 4kTR")
    print("noise: operating point, mV from VCM (outputs) and VREFN (summing nodes): "
          + ", ".join(f"{name[:-2]} {1e3 * point[name]:.3g}" for name in OP_NAMES))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main()
