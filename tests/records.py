import numpy as np

PERIOD = 1.0 / 1.024e6
START = 200e-9
RAMP = 1e-9
VDD = 1.8
TAU = 20e-9
SETTLE_POINTS = TAU * np.array([0, 0.1, 0.25, 0.5, 0.75, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 16, 20, 24])


def loop(inputs, a1=0.25, a2=0.5, b2=0.25, vref=1.0, against=(), held=None):
    """Boser-Wooley loop: the decision (+1, -1) of each clock and the int1 state before it, and one more.

    At the clocks in against the decision has the other sign from v2, as a
    comparator chain that flipped as a whole would give it. held, a list,
    gets v2 as the comparator saw it at each clock.
    """
    v1 = v2 = 0.0
    decisions, states = [], [v1]
    for k, u in enumerate(inputs):
        y = 1 if v2 > 0 else -1
        if k in against:
            y = -y
        if held is not None:
            held.append(v2)
        decisions.append(y)
        v2 = v2 + a2 * v1 - b2 * y * vref
        v1 = v1 + a1 * (u - y * vref)
        states.append(v1)
    return np.array(decisions), np.array(states)


def clock_edges(clocks):
    """Start of each CLK rise and fall ramp, as the pulse source of the modulator fixture gives them."""
    rise = START + PERIOD * np.arange(clocks)
    return rise, rise + PERIOD / 2


def crossing(start):
    return start + RAMP / 2


def pulses(starts, widths, ramp, level=VDD):
    """Corner times and values of a train of trapezoid pulses from 0."""
    times, values = [0.0], [0.0]
    for start, width in zip(starts, widths):
        times += [start, start + ramp, start + width, start + width + ramp]
        values += [0.0, level, level, 0.0]
    return np.array(times), np.array(values)


def modulator(clocks, valid_clock, source, gate_clock=2, flip=(), drop_gclk=(), extra_gclk=(), valid_fall=None,
              valid_again=None, pd_time=None, cm1=0.9, cm2=0.9, against=()):
    """The whole modulator around an ideal loop, as the mean, tone and datavalid decks write it.

    The loop runs from clock 0 on source(t) sampled at each CLK fall. DOUT
    changes 20 ns after each CLK rise and is the decision AND VALID, inverted
    at the clocks in flip. v1 steps 3 ns after each CLK fall and settles with
    a 20 ns time constant. GCLK follows CLK by 0.8 ns from gate_clock on.
    VALID rises 3 ns after the CLK rise of valid_clock. P2D falls 5 ns after
    each CLK rise, and v2 takes its next value 3 ns after each CLK fall. At the
    clocks in against, the decision has the other sign from v2 (loop()).
    Returns the record and the loop's decisions.
    """
    rise, fall = clock_edges(clocks)
    inputs = source(crossing(fall))
    held = []
    decisions, states = loop(inputs, against=against, held=held)
    end = START + clocks * PERIOD

    clk_t, clk_v = pulses(rise, np.full(clocks, PERIOD / 2), RAMP)
    gated = [k for k in range(gate_clock, clocks) if k not in drop_gclk]
    starts = np.concatenate((rise[gated] + 0.8e-9, fall[list(extra_gclk)] + 200e-9))
    widths = np.array([PERIOD / 2] * len(gated) + [5e-9] * len(extra_gclk))
    order = np.argsort(starts)
    gclk_t, gclk_v = pulses(starts[order], widths[order], 0.1e-9)

    valid_edges = [rise[valid_clock] + 3e-9]
    if valid_fall is not None:
        valid_edges.append(rise[valid_fall] + 3e-9)
    if valid_again is not None:
        valid_edges.append(rise[valid_again] + 3e-9)
    valid_t, valid_v, level = [0.0], [0.0], 0.0
    for edge in valid_edges:
        valid_t += [edge, edge + 0.5e-9]
        valid_v += [level, VDD - level]
        level = VDD - level

    def valid_at(t):
        return np.interp(t, valid_t, valid_v) > VDD / 2

    dout_t, dout_v, level = [0.0], [0.0], 0.0
    for k in range(clocks):
        bit = (decisions[k] > 0) and valid_at(rise[k] + 20e-9)
        new = VDD * (bit != (k in flip))
        dout_t += [rise[k] + 20e-9, rise[k] + 20.5e-9]
        dout_v += [level, new]
        level = new

    p2d_t, p2d_v = pulses(fall + 30e-9, np.full(clocks, PERIOD / 2 - 25e-9), 0.2e-9)

    steps = fall + 3e-9
    time = np.concatenate((clk_t, gclk_t, valid_t, dout_t, p2d_t, (steps[:, None] + SETTLE_POINTS).ravel(), [end]))
    if pd_time is not None:
        time = np.concatenate((time, [pd_time, pd_time + RAMP]))
    time = np.unique(time[time <= end])

    index = np.searchsorted(steps, time, side="right") - 1
    after = np.clip(index, 0, None)
    v1 = np.where(index < 0, 0.0,
                  states[after + 1] + (states[after] - states[after + 1]) * np.exp(-(time - steps[after]) / TAU))
    # v2 as held at each strobe, taking the next clock's value at the v1 step
    v2 = np.array(held + [held[-1]])[np.clip(index + 1, 0, clocks)]

    flat = np.ones_like(time)
    data = {"time": time, "v(clk)": np.interp(time, clk_t, clk_v), "v(dout)": np.interp(time, dout_t, dout_v),
            "v(valid)": np.interp(time, valid_t, valid_v), "v(xdut.o1p)": cm1 + v1 / 2,
            "v(xdut.o1n)": cm1 - v1 / 2, "v(xdut.gclk)": np.interp(time, gclk_t, gclk_v),
            "v(xdut.o2p)": cm2 + v2 / 2, "v(xdut.o2n)": cm2 - v2 / 2, "v(xdut.p2d)": np.interp(time, p2d_t, p2d_v)}
    if pd_time is not None:
        data.update({"v(pd)": np.interp(time, [0, pd_time, pd_time + RAMP, end], [VDD, VDD, 0, 0]),
                     "v(vdd)": VDD * flat,
                     "v(xdut.xint1.x1p)": 0.411 * flat, "v(xdut.xint1.x1n)": 0.409 * flat,
                     "v(xdut.xint2.x2p)": 0.432 * flat, "v(xdut.xint2.x2n)": 0.428 * flat})
    return data, decisions


def write(path, data):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def settle(tau=None, gain_errors=(4e-4, 6e-4), sampling_errors=(1e-4, -2e-4, 3e-4, -4e-4), clocks=10, start=-0.1,
           spikes=()):
    """The settle bench: int1 steps of +0.5 V and -0.5 V in clocks 7 and 8 with known static and dynamic errors.

    CLK, input and decision timing follow the deck's stimulus. Each step
    starts 2 ns after its CLK fall, settles with a time constant tau to the
    ideal step shortened by its gain error, and holds through phase 1. The
    bottom plates sample the input with a known error in clocks 3 to 6.
    The bootstrap nodes of both switch cells follow P1D (bootstrap()), and
    each of spikes (column, time, volts) sets one column at one time point
    of its own.
    """
    half = PERIOD / 2
    tau = tau or half / np.log(1e4)
    rise = 1e-9 * np.array([100.0, 1076.56, 2053.12, 3029.69, 4006.25, 4982.81, 5959.38, 6935.94, 11424.22,
                            19424.22])[:clocks]
    fall = 1e-9 * np.array([588.28, 1564.84, 2541.41, 3517.97, 4494.53, 5471.09, 6447.66, 7424.22, 15424.22,
                            23424.22])[:clocks]
    end = 23912.5e-9
    clk_t, clk_v = pulses(rise, fall - rise, RAMP)
    p1d_t, p1d_v = pulses(rise + 4e-9, fall - rise, RAMP)

    # differential input: quarter scale from 4.595 us, +1 V from 6.549 us, -1 V from 7.525 us, 0 from 15.525 us
    input_t = 1e-9 * np.array([0, 4594.53, 4595.53, 6547.66, 6548.66, 7524.22, 7525.22, 15524.22, 15525.22])
    input_v = np.array([0, 0, 0.25, 0.25, 1.0, 1.0, -1.0, -1.0, 0])

    # int1: clock 7 steps by 0.25 (1 + 1) and clock 8 by 0.25 (-1 - 1)
    edges = [crossing(fall[7]) + 2e-9, crossing(fall[8]) + 2e-9]
    targets = [start + 0.5 * (1 - gain_errors[0])]
    targets.append(targets[0] - 0.5 * (1 - gain_errors[1]))
    plates = np.concatenate([[rise[k] - 50e-9, rise[k], fall[k] + 10e-9] for k in range(3, 7)])
    time = np.unique(np.concatenate((clk_t, p1d_t, input_t, plates, edges[0] + TAU * np.arange(0, 600) / 4,
                                     edges[1] + TAU * np.arange(0, 600) / 4, np.linspace(0, end, 2000))))
    time = time[time <= end]
    v1 = np.full_like(time, start)
    for edge, before, after in zip(edges, [start, targets[0]], targets):
        late = time >= edge
        v1[late] = after + (before - after) * np.exp(-(time[late] - edge) / tau)

    applied = np.interp(time, input_t, input_v)
    plate = applied.copy()
    for k, error in zip(range(3, 7), sampling_errors):
        plate[(time >= rise[k]) & (time < fall[k] + 10e-9)] += error
    flat = np.ones_like(time)
    data = {"time": time, "v(clk)": np.interp(time, clk_t, clk_v), "v(p1d)": np.interp(time, p1d_t, p1d_v),
            "v(o1p)": 0.9 + v1 / 2, "v(o1n)": 0.9 - v1 / 2, "v(inp)": 0.9 + applied / 2, "v(inn)": 0.9 - applied / 2,
            "v(vrefp)": 1.4 * flat, "v(vrefn)": 0.4 * flat, "v(xint1.b1p)": 0.9 + plate / 2,
            "v(xint1.b1n)": 0.9 - plate / 2}
    data.update(bootstrap(data))
    for column, at, value in spikes:
        data = with_point(data, at)
        data[column][np.searchsorted(data["time"], at)] = value
    return data


def bootstrap(data, boost=0.9, threshold=0.7):
    """Bootstrap nodes of both switch cells that never put more than VDD across a device.

    In phase 1 (P1D high) BOOST and CTOP sit at the input plus boost * VDD,
    CBOT and PGATE at the input, GFOOT a threshold below BOOST and PULL at
    VDD; in phase 2 CTOP, PGATE and P1DB are at VDD and the rest at 0.
    int2's bottom plates follow v1.
    """
    level = data["v(p1d)"] / VDD
    flat = np.ones_like(level)
    nodes = {"v(vdd_s)": VDD * flat, "v(vdd)": VDD * flat, "v(p1db)": VDD - data["v(p1d)"],
             "v(xint2.b2p)": data["v(o1p)"].copy(), "v(xint2.b2n)": data["v(o1n)"].copy()}
    for prefix, halves in (("xint1.xsw_", {"p": "v(inp)", "n": "v(inn)"}),
                           ("xint2.xsw.", {"p": "v(o1p)", "n": "v(o1n)"})):
        for half, source in halves.items():
            vin = data[source]
            nodes[f"v({prefix}boost{half})"] = level * (vin + boost * VDD)
            nodes[f"v({prefix}ctop{half})"] = VDD + level * (vin - (1 - boost) * VDD)
            nodes[f"v({prefix}cbot{half})"] = level * vin
            nodes[f"v({prefix}pgate{half})"] = VDD - level * (VDD - vin)
            nodes[f"v({prefix}gfoot{half})"] = level * (vin + boost * VDD - threshold)
            nodes[f"v({prefix}pull{half})"] = level * VDD
    return nodes


def with_point(data, at):
    """The record with a time point of its own at at, every column interpolated there."""
    time = data["time"]
    if np.any(time == at):
        return data
    index = np.searchsorted(time, at)
    return {name: np.insert(value, index, at if name == "time" else np.interp(at, time, value))
            for name, value in data.items()}


def supply(clocks=12, spike=1e-3, base=0.2e-9, drawn=40e-9, drift=1e-9, sources=None, valid_clock=0, gclk_from=0,
           drop_gclk=(), extra_gclk=()):
    """VDD branch current of a bench: a drifting floor and a narrow triangle spike 3 ns after each CLK fall.

    The time base is the simulator's kind: coarse away from the edges and fine
    across each spike. Each spike carries spike * base / 2 of charge, drawn
    from the source, so the branch current is negative. sources maps further
    branch columns to constant currents drawn. VALID rises 3 ns after the CLK
    rise of valid_clock (never if None), and GCLK follows CLK from gclk_from
    on, but for drop_gclk, with a short extra pulse after the CLK falls of
    extra_gclk.
    """
    rise, fall = clock_edges(clocks)
    end = START + clocks * PERIOD
    clk_t, clk_v = pulses(rise, np.full(clocks, PERIOD / 2), RAMP)
    peaks = fall + 3e-9
    spike_t = (peaks[:, None] + base / 2 * np.array([-1, -0.5, 0, 0.5, 1])).ravel()
    spike_v = np.tile(spike * np.array([0, 0.5, 1, 0.5, 0]), clocks)
    coarse = np.arange(0.0, end, 7.3e-9)
    coarse = coarse[np.min(np.abs(coarse[:, None] - peaks[None, :]), axis=1) > base]
    time = np.unique(np.concatenate((clk_t, spike_t, coarse, [end])))
    time = time[time <= end]
    gated = [k for k in range(gclk_from, clocks) if k not in drop_gclk]
    starts = np.concatenate((rise[gated] + 0.8e-9, fall[list(extra_gclk)] + 200e-9))
    widths = np.array([PERIOD / 2] * len(gated) + [5e-9] * len(extra_gclk))
    order = np.argsort(starts)
    gclk_t, gclk_v = pulses(starts[order], widths[order], 0.1e-9)
    valid_t = [0.0, end] if valid_clock is None else [0.0, rise[valid_clock] + 3e-9, rise[valid_clock] + 3.5e-9, end]
    valid_v = [0.0, 0.0] if valid_clock is None else [0.0, 0.0, VDD, VDD]
    time = np.unique(np.concatenate((time, gclk_t[gclk_t <= end], valid_t)))
    current = drawn + drift * time / 10e-6 + np.interp(time, spike_t, spike_v)
    data = {"time": time, "v(clk)": np.interp(time, clk_t, clk_v), "i(vdd)": -current,
            "v(valid)": np.interp(time, valid_t, valid_v), "v(xdut.gclk)": np.interp(time, gclk_t, gclk_v)}
    for name, value in (sources or {}).items():
        data[name] = np.full_like(time, -value)
    return data
