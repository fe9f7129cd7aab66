"""Harmonics, power, efficiency and node extremes from an ngspice raw file."""

import argparse
import math
import os
import sys

import numpy as np

CARRIER_HZ = 990e6
COIL_OHM = 1.8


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


def uniform_window(time, values, periods, frequency=CARRIER_HZ, samples_per_period=200):
    """Resample the last whole periods of a waveform onto a uniform grid."""
    span = periods / frequency
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-15 or periods < 1:
        raise RawError(f"window of {periods} periods is longer than the {time[-1] - time[0]:.3g} s saved")
    grid = start + np.arange(periods * samples_per_period) * span / (periods * samples_per_period)
    return grid, np.interp(grid, time, values)


def harmonic(time, values, order, periods, frequency=CARRIER_HZ):
    """Complex peak amplitude of one harmonic over whole periods at the end of the record."""
    grid, samples = uniform_window(time, values, periods, frequency)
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


def coil_current(vectors):
    return (vector(vectors, "v(xnet.coila)") - vector(vectors, "v(boardn)")).real / COIL_OHM


def full_code_figures(vectors, vdd, periods):
    time = vector(vectors, "time").real
    coil = coil_current(vectors)
    first = harmonic(time, coil, 1, periods)
    third = harmonic(time, coil, 3, periods)
    coil_watts = 0.5 * abs(first) ** 2 * COIL_OHM

    # source currents flow into the positive terminal, so delivered power is -v*i
    supply_pa = -mean_power(time, vector(vectors, "v(supplypa)").real, vector(vectors, "i(vpa)").real, periods)
    supply_drv = -mean_power(time, vector(vectors, "v(supplydrv)").real, vector(vectors, "i(vdrv)").real, periods)
    supply = supply_pa + supply_drv
    if supply <= 0:
        raise RawError(f"supply power {supply} W is not positive")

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
        "ppa_mw": supply_pa * 1e3,
        "pdrv_mw": supply_drv * 1e3,
        "psupply_mw": supply * 1e3,
        "eff_pct": 100 * coil_watts / supply,
        "vmin_v": lowest,
        "vover_v": highest - vdd,
        "vtank_v": float(np.max(np.abs(tank[inside]))),
        "nodes": len(nodes),
    }


def rising_edges(time, values, level):
    above = values >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def calibration_figures(vectors, vdd, periods):
    time = vector(vectors, "time").real
    first = harmonic(time, coil_current(vectors), 1, periods)
    figures = {"coil_dbm": dbm(0.5 * abs(first) ** 2 * COIL_OHM)}

    bits = [vector(vectors, f"v(code{bit})").real[-1] > vdd / 2 for bit in range(4)]
    figures["code"] = sum(1 << bit for bit, high in enumerate(bits) if high)

    # pad common mode, pad swing and detector outputs over the two periods before each strobe
    strobes = rising_edges(time, vector(vectors, "v(xip.cmp_clk)").real, vdd / 2)
    if len(strobes) != 4:
        raise RawError(f"{len(strobes)} comparator strobes found, 4 expected")
    outp = vector(vectors, "v(outp)").real
    outn = vector(vectors, "v(outn)").real
    hold = vector(vectors, "v(xip.hold)").real
    repl = vector(vectors, "v(xip.repl)").real
    for index, strobe in enumerate(strobes, start=1):
        span = (time >= strobe - 2 / CARRIER_HZ) & (time <= strobe)
        if np.count_nonzero(span) < 20:
            raise RawError(f"too few points before strobe {index}")
        mean = float(np.mean(outp[span]))
        figures[f"strobe{index}_padcm_v"] = float(np.mean((outp[span] + outn[span]) / 2))
        figures[f"strobe{index}_swing_v"] = mean - float(np.min(outp[span]))
        figures[f"strobe{index}_hold_repl_mv"] = 1e3 * float(np.interp(strobe, time, hold - repl))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribcoil.extract")
    parser.add_argument("raw", help="ngspice raw file of the measurement window")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: SIGNOFF_VDD)")
    parser.add_argument("--periods", type=int, default=40)
    parser.add_argument("--mode", choices=("full", "cal"), default="full")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        print("extract: no supply voltage given", file=sys.stderr)
        return 2
    raw = args.raw
    if not os.path.isabs(raw) and "SIGNOFF_DIR" in os.environ:
        raw = os.path.join(os.environ["SIGNOFF_DIR"], raw)
    try:
        measure = full_code_figures if args.mode == "full" else calibration_figures
        figures = measure(read_raw(raw), vdd, args.periods)
    except RawError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
