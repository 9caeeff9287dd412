"""Largest terminal voltages of MOSFETs over a transient record."""

import numpy as np

from meas.waves import WaveError

KINDS = ("vgs", "vgd", "vds")


def terminal_stress(time, drain, gate, source):
    """Largest |Vgs|, |Vgd| and |Vds| and the time of each, on the record's own points.

    No point is interpolated or resampled, so a spike that the simulator
    resolved is kept at its full height.
    """
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (drain, gate, source)]
    if any(wave.shape != time.shape for wave in waves) or time.size == 0:
        raise WaveError("terminal waveforms do not match the time base")
    if not all(np.all(np.isfinite(wave)) for wave in waves):
        raise WaveError("a terminal waveform holds a value that is not finite")
    drain, gate, source = waves
    stress = {}
    for kind, difference in (("vgs", gate - source), ("vgd", gate - drain), ("vds", drain - source)):
        index = int(np.argmax(np.abs(difference)))
        stress[kind] = (float(abs(difference[index])), float(time[index]))
    return stress


def device_stress(time, nodes, devices):
    """terminal_stress of each device, from its drain, gate and source node names.

    nodes maps a node name to its waveform; a name mapped to a number is a
    fixed voltage (ground). A node missing from nodes is an error.
    """
    if not devices:
        raise WaveError("no devices to measure")
    found = {}
    for device, terminals in devices.items():
        if len(terminals) != 3:
            raise WaveError(f"{device} needs drain, gate and source, not {terminals}")
        waves = []
        for node in terminals:
            if node not in nodes:
                raise WaveError(f"no waveform for node {node} of {device}")
            waves.append(np.broadcast_to(np.asarray(nodes[node], dtype=float), np.shape(time)))
        found[device] = terminal_stress(time, *waves)
    return found


def worst(stress, kind):
    """The device with the largest voltage of one kind: its name, the voltage and its time.

    On a tie the first device listed is taken.
    """
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, not {kind}")
    if not stress:
        raise WaveError("no devices to compare")
    device = max(stress, key=lambda name: stress[name][kind][0])
    value, time = stress[device][kind]
    return device, value, time
