"""Harmonics, power, efficiency and node extremes from an ngspice raw file."""

import argparse
import math
import os
import re
import sys

import numpy as np

CARRIER_HZ = 990e6
COIL_OHM = 1.8
CELLS = 15
SWITCH_NODE = re.compile(r"^v\(xip\.xcell(\d+)\.s([pn])\)$")

# nodes that move, as the step and cal benches save them
CELL_NETS = ("sp", "sn", "ngatep", "ngaten", "pgatep", "pgaten", "prenp", "prenn", "prepp", "prepn",
             "ndelp", "ndeln", "pdelp", "pdeln", "ckbp", "ckbn", "ndp", "ndn", "stackp", "stackn",
             "park", "runp", "runn", "parkstack")
CELL_LADDERS = ("sump", "sumn", "ckp", "ckn", "en")
RAIL_LADDERS = ("vddpa", "vss")
FEED_CELL = 7
RAILS = ("v(vdd)", "v(vddpa)", "v(vss)")

# calibration trials
TRIAL_PERIODS = 10
SETTLE_SKIP_S = 3 / CARRIER_HZ
FIT_STRIDE = 50
DECISION_READ_S = 5e-9
LATCH_READ_S = 1e-9


class RawError(Exception):
    pass


def read_raw(path):
    """Return {vector name: numpy array} of the first plot in an ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no variable or point count in the header") from error
    complex_data = "complex" in header.get("Flags", "")
    if count < 1 or points < 1:
        raise RawError(f"{path}: {count} variables and {points} points")

    for _ in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: variable list is cut short")
        fields = data[position:end].decode("latin-1").split()
        position = end + 1
        if len(fields) < 3 or not fields[0].isdigit():
            raise RawError(f"{path}: garbled variable line {fields}")
        names.append(fields[1].lower())

    end = data.find(b"\n", position)
    kind = data[position:end].decode("latin-1").strip() if end >= 0 else ""
    position = end + 1
    width = 2 if complex_data else 1

    if kind == "Binary:":
        expected = points * count * width * 8
        body = data[position:position + expected]
        if len(body) != expected:
            raise RawError(f"{path}: {len(body)} of {expected} data bytes, file is truncated")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count * width)
    elif kind == "Values:":
        table = _read_ascii(path, data[position:].decode("latin-1"), points, count, width)
    else:
        raise RawError(f"{path}: expected 'Binary:' or 'Values:', found {kind!r}")

    if complex_data:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds a non-finite number")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _read_ascii(path, text, points, count, width):
    tokens = text.split()
    table = np.empty((points, count * width))
    cursor = 0
    try:
        for point in range(points):
            if int(tokens[cursor]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            cursor += 1
            for column in range(count):
                values = tokens[cursor].split(",")
                if len(values) != width:
                    raise RawError(f"{path}: garbled value {tokens[cursor]!r}")
                table[point, column * width:(column + 1) * width] = [float(v) for v in values]
                cursor += 1
    except IndexError as error:
        raise RawError(f"{path}: data ends at point {point} of {points}, file is truncated") from error
    except ValueError as error:
        raise RawError(f"{path}: garbled value near token {cursor}") from error
    return table


def vector(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError as error:
        raise RawError(f"vector {name} is not in the raw file") from error


def uniform_window(time, values, periods, frequency=CARRIER_HZ, samples_per_period=200, stop=None):
    """Resample the whole periods that end at stop (default: the record's end) onto a uniform grid."""
    span = periods / frequency
    stop = time[-1] if stop is None else stop
    start = stop - span
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or periods < 1:
        raise RawError(f"window of {periods} periods is longer than the {time[-1] - time[0]:.3g} s saved")
    grid = start + np.arange(periods * samples_per_period) * span / (periods * samples_per_period)
    return grid, np.interp(grid, time, values)


def harmonic(time, values, order, periods, frequency=CARRIER_HZ, stop=None):
    """Complex peak amplitude of one harmonic over whole periods ending at stop."""
    grid, samples = uniform_window(time, values, periods, frequency, stop=stop)
    phase = np.exp(-2j * np.pi * order * frequency * (grid - grid[0]))
    return 2 * np.mean(samples * phase)


def mean_power(time, voltage, current, periods, frequency=CARRIER_HZ):
    _, product = uniform_window(time, voltage * current, periods, frequency)
    return float(np.mean(product))


def worst_corner(values, sense):
    """Corner name and value of the worst figure; sense 'min' means a low value is bad."""
    if not values:
        raise ValueError("no values to compare")
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def dbm(watts):
    if watts <= 0:
        raise RawError(f"power {watts} W has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def on_chip(name):
    return name.startswith("v(") and "#" not in name and (
        name.startswith("v(xip.") or name in ("v(outp)", "v(outn)"))


def moving_nodes():
    """Names of the nodes that the step and cal benches must save."""
    names = ["v(outp)", "v(outn)", *RAILS]
    for cell in range(CELLS):
        names += [f"v(xip.xcell{cell}.{net})" for net in CELL_NETS]
        names += [f"v(xip.{ladder}{cell})" for ladder in CELL_LADDERS]
        # the row's centre cell sits on the rails themselves
        if cell != FEED_CELL:
            names += [f"v(xip.{ladder}{cell})" for ladder in RAIL_LADDERS]
    return names


def node_extremes(vectors, start=None):
    """Lowest and highest of every saved on-chip node from start on, each as (volts, node, seconds).

    Every node of moving_nodes() must be in the raw file.
    """
    missing = [name for name in moving_nodes() if name not in vectors]
    if missing:
        raise RawError(f"{len(missing)} nodes that move are not in the raw file, {missing[0]} first")
    time = vector(vectors, "time").real
    inside = np.ones(len(time), bool) if start is None else time >= start - 1e-15
    if np.count_nonzero(inside) < 2:
        raise RawError("no points in the window of the node extremes")
    names = [name for name in vectors if on_chip(name) or name in RAILS]
    lowest = (math.inf, None, None)
    highest = (-math.inf, None, None)
    for name in names:
        values = vectors[name].real[inside]
        low, high = int(np.argmin(values)), int(np.argmax(values))
        if values[low] < lowest[0]:
            lowest = (float(values[low]), name, float(time[inside][low]))
        if values[high] > highest[0]:
            highest = (float(values[high]), name, float(time[inside][high]))
    return lowest, highest


def report_extremes(lowest, highest):
    print(f"extract: lowest node {lowest[1]} at {lowest[2] * 1e9:.3f} ns, "
          f"highest {highest[1]} at {highest[2] * 1e9:.3f} ns", file=sys.stderr)


def supply_figures(vectors, periods):
    """VDDPA, VDD and total supply power in milliwatts over the last whole periods."""
    time = vector(vectors, "time").real
    # source currents flow into the positive terminal, so delivered power is -v*i
    supply_pa = -mean_power(time, vector(vectors, "v(supplypa)").real, vector(vectors, "i(vpa)").real, periods)
    supply_drv = -mean_power(time, vector(vectors, "v(supplydrv)").real, vector(vectors, "i(vdrv)").real, periods)
    supply = supply_pa + supply_drv
    if supply <= 0:
        raise RawError(f"supply power {supply} W is not positive")
    return {"ppa_mw": supply_pa * 1e3, "pdrv_mw": supply_drv * 1e3, "psupply_mw": supply * 1e3}


def switching_cells(vectors, vdd, start, stop):
    """Count of cells whose p switch node rises over 3/4 of the supply between start and stop.

    A parked switch node is pulled about the ground by its unit's edge current and stays
    well under that level.
    """
    time = vector(vectors, "time").real
    span = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if np.count_nonzero(span) < 2:
        raise RawError(f"no points between {start:.4g} s and {stop:.4g} s")
    return sum(int(np.max(vectors[name].real[span]) > 0.75 * vdd) for name in switch_nodes(vectors)["p"])


def coil_current(vectors):
    return (vector(vectors, "v(xnet.coila)") - vector(vectors, "v(boardn)")).real / COIL_OHM


def switch_nodes(vectors):
    """Switch-node vector names of every cell of the array, {side: [cell 0, cell 1, ...]}."""
    found = {"p": {}, "n": {}}
    for name in vectors:
        match = SWITCH_NODE.match(name)
        if match:
            found[match.group(2)][int(match.group(1))] = name
    nodes = {}
    for side, cells in found.items():
        missing = sorted(set(range(CELLS)) - set(cells))
        if missing:
            raise RawError(f"switch node s{side} of cells {missing} is not in the raw file")
        nodes[side] = [cells[cell] for cell in range(CELLS)]
    return nodes


def edge_spread(vectors, vdd, periods, frequency=CARRIER_HZ):
    """Largest spread over the array of the switch nodes' mid-rail crossings, in seconds.

    Each cell's offset is the median over the window of its edge against the nearest edge
    of the same sense on cell 0, for each side and sense apart.
    """
    time = vector(vectors, "time").real
    start = time[-1] - periods / frequency
    inside = time >= start - 1e-15
    spread = 0.0
    for names in switch_nodes(vectors).values():
        for rising in (True, False):
            edges = [crossings(time[inside], vectors[name].real[inside], vdd / 2, rising) for name in names]
            reference = edges[0]
            if len(reference) < periods // 2:
                raise RawError(f"{names[0]} has {len(reference)} edges in {periods} periods")
            offsets = []
            for name, own in zip(names, edges):
                if not len(own):
                    raise RawError(f"{name} does not cross mid-rail in the window")
                nearest = np.searchsorted(own, reference).clip(1, len(own) - 1)
                before, after = own[nearest - 1], own[nearest]
                closest = np.where(reference - before < after - reference, before, after)
                offsets.append(float(np.median(closest - reference)))
            spread = max(spread, max(offsets) - min(offsets))
    return spread


def full_code_figures(vectors, vdd, periods):
    time = vector(vectors, "time").real
    coil = coil_current(vectors)
    first = harmonic(time, coil, 1, periods)
    third = harmonic(time, coil, 3, periods)
    coil_watts = 0.5 * abs(first) ** 2 * COIL_OHM

    supplies = supply_figures(vectors, periods)

    nodes = [name for name in vectors if on_chip(name)]
    if not nodes:
        raise RawError("no on-chip node voltages in the raw file")
    start = time[-1] - periods / CARRIER_HZ
    inside = time >= start - 1e-15
    lowest = min(float(np.min(vectors[name].real[inside])) for name in nodes)
    highest = max(float(np.max(vectors[name].real[inside])) for name in nodes)
    tank = (vector(vectors, "v(xnet.tanka)") - vector(vectors, "v(xnet.tankesr)")).real

    return {
        "coil_dbm": dbm(coil_watts),
        "coil_mw": coil_watts * 1e3,
        "h3_dbc": 20 * math.log10(max(abs(third), 1e-30) / abs(first)),
        **supplies,
        "eff_pct": 100 * coil_watts / (supplies["psupply_mw"] * 1e-3),
        "vmin_v": lowest,
        "vover_v": highest - vdd,
        "vtank_v": float(np.max(np.abs(tank[inside]))),
        "edge_spread_ps": edge_spread(vectors, vdd, periods) * 1e12,
        "nodes": len(nodes),
    }


def crossings(time, values, level, rising=True):
    above = values >= level
    edges = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def rising_edges(time, values, level):
    return crossings(time, values, level, rising=True)


def logic_level(time, values, at, vdd):
    """True or False where a logic node is clearly high or low, None in between."""
    value = float(np.interp(at, time, values))
    if value > 0.7 * vdd:
        return True
    if value < 0.3 * vdd:
        return False
    return None


def envelope(time, values, start, stop, frequency=CARRIER_HZ, samples_per_period=200):
    """Fundamental peak amplitude in a sliding two-period triangular window, at the windows' centres.

    The triangle is a one-period moving average taken twice. A single period would let an
    envelope that is still moving leak its image at twice the carrier into the amplitude.
    """
    step = 1 / (frequency * samples_per_period)
    count = int(round((stop - start) / step))
    if count < 2 * samples_per_period or start < time[0] or stop > time[-1] + 1e-15:
        raise RawError(f"no two whole carrier periods between {start:.4g} s and {stop:.4g} s")
    grid = start + np.arange(count + 1) * step
    rotated = np.interp(grid, time, values) * np.exp(-2j * np.pi * frequency * grid)
    for _ in range(2):
        sums = np.concatenate([[0], np.cumsum(rotated)])
        rotated = (sums[samples_per_period:] - sums[:-samples_per_period]) / samples_per_period
    centres = grid[:len(rotated)] + (samples_per_period - 1) * step
    return centres, 2 * np.abs(rotated)


def _grid_costs(elapsed, values, tau, omegas):
    decay = np.exp(-elapsed / tau)
    angles = np.outer(omegas, elapsed)
    basis = np.stack([np.ones_like(angles), decay * np.cos(angles), decay * np.sin(angles)], axis=2)
    normal = np.einsum("wni,wnj->wij", basis, basis)
    right = np.einsum("wni,n->wi", basis, values)
    coefficients = np.einsum("wij,wj->wi", np.linalg.pinv(normal), right)
    residual = values - np.einsum("wni,wi->wn", basis, coefficients)
    return np.einsum("wn,wn->w", residual, residual)


def fit_settling(time, values, highest_hz=250e6):
    """Least-squares fit of final + exp(-t / tau) * (a cos(w t) + b sin(w t)); returns tau, w / 2 pi, final.

    The loop's two coupled resonators make the envelope ring as it settles, so a plain
    exponential does not fit it; w = 0 covers an envelope that settles without ringing.
    """
    elapsed = time - time[0]
    span = elapsed[-1]
    if len(elapsed) < 10 or span <= 0:
        raise RawError("too few envelope points to fit the settling")
    if np.ptp(values) < 1e-4 * np.max(np.abs(values)):
        raise RawError("the envelope does not move, so it has no settling to fit")

    def cost(log_tau, omega):
        decay = np.exp(-elapsed / math.exp(log_tau))
        basis = np.column_stack([np.ones_like(elapsed), decay * np.cos(omega * elapsed),
                                 decay * np.sin(omega * elapsed)])
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        residual = values - basis @ coefficients
        return float(residual @ residual), coefficients

    # coarse grid, then a pattern search that halves its steps
    log_taus = np.log(span * np.logspace(-3, 1, 81))
    omegas = 2 * np.pi * np.linspace(0, highest_hz, 126)
    grid = np.array([_grid_costs(elapsed, values, math.exp(log_tau), omegas) for log_tau in log_taus])
    row, column = np.unravel_index(np.argmin(grid), grid.shape)
    if row in (0, len(log_taus) - 1):
        raise RawError(f"settling time constant lies outside {math.exp(log_taus[0]):.3g} to "
                       f"{math.exp(log_taus[-1]):.3g} s")
    log_tau, omega, best = log_taus[row], omegas[column], grid[row, column]
    step_tau, step_omega = log_taus[1] - log_taus[0], omegas[1] - omegas[0]
    while step_tau > 1e-6:
        moved = False
        for trial_tau, trial_omega in ((log_tau + step_tau, omega), (log_tau - step_tau, omega),
                                       (log_tau, omega + step_omega), (log_tau, max(omega - step_omega, 0.0))):
            trial_cost = cost(trial_tau, trial_omega)[0]
            if trial_cost < best:
                best, log_tau, omega, moved = trial_cost, trial_tau, trial_omega, True
        if not moved:
            step_tau /= 2
            step_omega /= 2
    final = cost(log_tau, omega)[1][0]
    return math.exp(log_tau), omega / (2 * np.pi), float(final)


def search_trials(vectors, vdd):
    """Coil power, decision and envelope settling of each trial of the search, MSB first."""
    time = vector(vectors, "time").real
    coil = coil_current(vectors)
    strobe_clock = vector(vectors, "v(xip.cmp_clk)").real
    reset = vector(vectors, "v(xip.det_rst)").real
    latch = vector(vectors, "v(xip.cmp_out)").real
    code_pins = [vector(vectors, f"v(code{bit})").real for bit in range(4)]
    difference = (vector(vectors, "v(xip.hold)") - vector(vectors, "v(xip.repl)")).real

    strobes = rising_edges(time, strobe_clock, vdd / 2)
    if len(strobes) != 4:
        raise RawError(f"{len(strobes)} comparator strobes found, 4 expected")
    strobe_ends = crossings(time, strobe_clock, vdd / 2, rising=False)
    releases = crossings(time, reset, vdd / 2, rising=False)

    trials = []
    for index, strobe in enumerate(strobes):
        number = index + 1
        bit = 3 - index
        pin = code_pins[bit]

        # settle phase runs from the trial bit's rising edge to the detector's release
        applied = rising_edges(time, pin, vdd / 2)
        applied = applied[applied < strobe]
        if not len(applied) or logic_level(time, pin, strobe, vdd) is not True:
            raise RawError(f"code bit {bit} is not set for trial {number}")
        change = applied[-1]
        released = releases[(releases > change) & (releases < strobe)]
        if not len(released):
            raise RawError(f"detector is not released between code change and strobe {number}")
        release = released[-1]
        ends = strobe_ends[strobe_ends > strobe]
        if not len(ends) or ends[0] + DECISION_READ_S > time[-1]:
            raise RawError(f"strobe {number} has no decision in the record")

        # decision
        # the code pin is read half a clock after the decision edge, and the latch just before it
        by_code = logic_level(time, pin, ends[0] + DECISION_READ_S, vdd)
        by_latch = logic_level(time, latch, ends[0] - LATCH_READ_S, vdd)
        if by_code is None and by_latch is None:
            raise RawError(f"trial {number} has neither a clear code bit nor a clear comparator output")
        if by_code is not None and by_latch is not None and by_code != by_latch:
            raise RawError(f"trial {number}: code bit {bit} and the comparator output disagree")
        kept = by_code if by_code is not None else by_latch

        # power in the acquisition window
        if strobe - TRIAL_PERIODS / CARRIER_HZ < release:
            raise RawError(f"acquisition of trial {number} is shorter than {TRIAL_PERIODS} periods")
        amplitude = abs(harmonic(time, coil, 1, TRIAL_PERIODS, stop=strobe))

        # settling
        # the error compares the envelope at release with the power read before the strobe,
        # because the peak detector holds whatever excess the envelope still has at release
        centres, amplitudes = envelope(time, coil, change, release)
        fitted = centres >= change + SETTLE_SKIP_S
        tau, ringing, _ = fit_settling(centres[fitted][::FIT_STRIDE], amplitudes[fitted][::FIT_STRIDE])
        trials.append({
            "dbm": dbm(0.5 * amplitude ** 2 * COIL_OHM),
            "kept": kept,
            "hold_repl_mv": 1e3 * float(np.interp(strobe, time, difference)),
            "tau_ns": tau * 1e9,
            "ringing_mhz": ringing * 1e-6,
            "settle_err_db": 20 * math.log10(amplitudes[-1] / amplitude),
        })
    return trials


def trip_bracket(trials):
    """Highest kept and lowest refused trial power, and the trip point between them.

    The trip point is where HOLD - REPL at the strobe, taken as linear in dB between the
    two bracketing trials, crosses zero.
    """
    kept = [trial for trial in trials if trial["kept"]]
    refused = [trial for trial in trials if not trial["kept"]]
    figures = {}
    if kept:
        low = max(kept, key=lambda trial: trial["dbm"])
        figures["trip_low_dbm"] = low["dbm"]
    if refused:
        high = min(refused, key=lambda trial: trial["dbm"])
        figures["trip_high_dbm"] = high["dbm"]
    if kept and refused:
        if low["dbm"] > high["dbm"]:
            print("extract: a kept trial has more coil power than a refused one", file=sys.stderr)
        above, below = low.get("hold_repl_mv"), high.get("hold_repl_mv")
        if above is not None and below is not None and above > below:
            share = above / (above - below)
            figures["trip_dbm"] = low["dbm"] + share * (high["dbm"] - low["dbm"])
        else:
            print("extract: HOLD - REPL does not fall from the kept to the refused trial, "
                  "so the trip point is not interpolated", file=sys.stderr)
    elif kept:
        print("extract: every trial was kept, so the trip point has no upper bound", file=sys.stderr)
    else:
        print("extract: every trial was refused, so the trip point has no lower bound", file=sys.stderr)
    return figures


def step_figures(vectors, vdd, periods):
    """Pad and node extremes over the whole record of the step bench.

    The record must hold a code step: more cells switch in its last periods than in its first.
    """
    time = vector(vectors, "time").real
    span = periods / CARRIER_HZ
    if time[-1] - time[0] < 2 * span:
        raise RawError(f"record of {time[-1] - time[0]:.3g} s is shorter than twice {periods} periods")
    before = switching_cells(vectors, vdd, time[0], time[0] + span)
    after = switching_cells(vectors, vdd, time[-1] - span, time[-1])
    if after <= before:
        raise RawError(f"no code step in the record: {before} cells switch at its start and {after} at its end")

    pads = np.concatenate([vector(vectors, "v(outp)").real, vector(vectors, "v(outn)").real])
    lowest, highest = node_extremes(vectors)
    report_extremes(lowest, highest)
    return {
        "code_before": before,
        "code_after": after,
        "pad_min_v": float(np.min(pads)),
        "pad_over_v": float(np.max(pads)) - vdd,
        "node_min_v": lowest[0],
        "node_over_v": highest[0] - vdd,
    }


def calibrated_code_figures(vectors, vdd, periods):
    """Supply power, efficiency and node extremes over the last periods, at the calibrated code."""
    time = vector(vectors, "time").real
    first = harmonic(time, coil_current(vectors), 1, periods)
    coil_watts = 0.5 * abs(first) ** 2 * COIL_OHM
    figures = supply_figures(vectors, periods)
    figures["eff_pct"] = 100 * coil_watts / (figures["psupply_mw"] * 1e-3)
    lowest, highest = node_extremes(vectors, start=time[-1] - periods / CARRIER_HZ)
    report_extremes(lowest, highest)
    figures["node_min_v"] = lowest[0]
    figures["node_over_v"] = highest[0] - vdd
    return figures


def calibration_figures(vectors, vdd, periods):
    time = vector(vectors, "time").real
    first = harmonic(time, coil_current(vectors), 1, periods)
    figures = {"coil_dbm": dbm(0.5 * abs(first) ** 2 * COIL_OHM)}

    # pad extremes over the whole run, through every code step of the search
    pads = np.concatenate([vector(vectors, "v(outp)").real, vector(vectors, "v(outn)").real])
    figures["pad_min_v"] = float(np.min(pads))
    figures["pad_over_v"] = float(np.max(pads)) - vdd

    bits = [vector(vectors, f"v(code{bit})").real[-1] > vdd / 2 for bit in range(4)]
    figures["code"] = sum(1 << bit for bit, high in enumerate(bits) if high)

    # pad common mode, pad swing and detector outputs over the two periods before each strobe
    strobes = rising_edges(time, vector(vectors, "v(xip.cmp_clk)").real, vdd / 2)
    if len(strobes) != 4:
        raise RawError(f"{len(strobes)} comparator strobes found, 4 expected")
    outp = vector(vectors, "v(outp)").real
    outn = vector(vectors, "v(outn)").real
    trials = search_trials(vectors, vdd)
    for index, (strobe, trial) in enumerate(zip(strobes, trials), start=1):
        span = (time >= strobe - 2 / CARRIER_HZ) & (time <= strobe)
        if np.count_nonzero(span) < 20:
            raise RawError(f"too few points before strobe {index}")
        mean = float(np.mean(outp[span]))
        figures[f"strobe{index}_padcm_v"] = float(np.mean((outp[span] + outn[span]) / 2))
        figures[f"strobe{index}_swing_v"] = mean - float(np.min(outp[span]))
        figures[f"strobe{index}_hold_repl_mv"] = trial["hold_repl_mv"]

    # trials as coil power
    for number, trial in enumerate(trials, start=1):
        figures[f"trial{number}_dbm"] = trial["dbm"]
        figures[f"trial{number}_kept"] = int(trial["kept"])
        figures[f"trial{number}_tau_ns"] = trial["tau_ns"]
        figures[f"trial{number}_ringing_mhz"] = trial["ringing_mhz"]
        figures[f"trial{number}_settle_err_db"] = trial["settle_err_db"]
    figures.update(trip_bracket(trials))
    figures["settle_tau_ns"] = max(trial["tau_ns"] for trial in trials)
    figures["settle_err_db"] = max((trial["settle_err_db"] for trial in trials), key=abs)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribcoil.extract")
    parser.add_argument("raw", help="ngspice raw file of the measurement window")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: SIGNOFF_VDD)")
    parser.add_argument("--periods", type=int, default=40)
    parser.add_argument("--mode", choices=("full", "cal", "step"), default="full")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        print("extract: no supply voltage given", file=sys.stderr)
        return 2
    raw = args.raw
    if not os.path.isabs(raw) and "SIGNOFF_DIR" in os.environ:
        raw = os.path.join(os.environ["SIGNOFF_DIR"], raw)
    try:
        vectors = read_raw(raw)
        if args.mode == "full":
            figures = full_code_figures(vectors, vdd, args.periods)
        elif args.mode == "step":
            figures = step_figures(vectors, vdd, args.periods)
        else:
            figures = calibration_figures(vectors, vdd, args.periods)
            figures.update(calibrated_code_figures(vectors, vdd, args.periods))
    except RawError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
