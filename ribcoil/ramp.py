"""Figures of a mode run through d_cosim: the code's ramps, DONE and the node extremes."""

import argparse
import math
import os
import sys

import numpy as np

from ribcoil import extract

SETTLED_PERIODS = 20

# the last strobe's falling edge and the final apply share a clock edge, and the code pins
# follow it through the logic's output drivers
RAMP_GUARD_S = 5e-9
CODE_HOLD_S = 2e-9


def code_changes(time, pins, vdd):
    """Times and values of the applied code, read from CODE[3:0] wherever every pin is clear.

    The pins' buffers skew a multi-bit change by tens of ps, so a value counts only once it
    has held for CODE_HOLD_S.
    """
    clear = np.all([(pin > 0.7 * vdd) | (pin < 0.3 * vdd) for pin in pins], axis=0)
    values = sum((pin > vdd / 2).astype(int) << bit for bit, pin in enumerate(pins))
    known = np.nonzero(clear)[0]
    if not len(known):
        raise extract.RawError("CODE[3:0] is never clear")
    starts = np.concatenate([[0], np.nonzero(np.diff(values[known]))[0] + 1])
    ends = np.concatenate([starts[1:], [len(known)]])
    held = [(time[known[start]], int(values[known[start]])) for start, end in zip(starts, ends)
            if time[known[end - 1]] - time[known[start]] >= CODE_HOLD_S or end == len(known)]
    moves = [(when, value) for index, (when, value) in enumerate(held)
             if index and value != held[index - 1][1]]
    return (np.array([when for when, _ in moves]), np.array([value for _, value in moves], dtype=int),
            held[-1][1])


def ramp_figures(vectors, vdd, periods=SETTLED_PERIODS):
    time = extract.vector(vectors, "time").real
    pins = [extract.vector(vectors, f"v(code{bit})").real for bit in range(4)]
    enable = extract.vector(vectors, "v(en)").real
    done = extract.vector(vectors, "v(done)").real
    low = extract.vector(vectors, "v(low)").real

    enabled = extract.rising_edges(time, enable, vdd / 2)
    if len(enabled) != 1:
        raise extract.RawError(f"EN rises {len(enabled)} times, once expected")
    rises = extract.rising_edges(time, done, vdd / 2)
    if not len(rises):
        raise extract.RawError("DONE never rises")
    if extract.logic_level(time, done, time[-1], vdd) is not True:
        raise extract.RawError("DONE is not high at the end of the run")

    # the search's own steps end with the last strobe, after which every move is a ramp's
    moved, values, final = code_changes(time, pins, vdd)
    strobe_ends = extract.crossings(time, extract.vector(vectors, "v(xip.cmp_clk)").real, vdd / 2,
                                    rising=False)
    search_end = strobe_ends[-1] + RAMP_GUARD_S if len(strobe_ends) else enabled[0]
    ramp = moved > search_end
    if not np.any(ramp):
        raise extract.RawError("the code never moves after the search")
    start = np.nonzero(ramp)[0][0]
    before = values[start - 1] if start else 0
    ramp_values = np.concatenate([[before], values[ramp]])
    ramp_times = np.concatenate([[search_end], moved[ramp]])

    pads = np.concatenate([extract.vector(vectors, "v(outp)").real,
                           extract.vector(vectors, "v(outn)").real])
    nodes = [name for name in vectors if extract.on_chip(name)]
    first = extract.harmonic(time, extract.coil_current(vectors), 1, periods)
    figures = {
        "code": final,
        "ramp_moves": int(np.count_nonzero(ramp)),
        "ramp_largest_step": int(np.max(np.abs(np.diff(ramp_values)))),
        "done_rises": len(rises),
        "t_done_ns": 1e9 * (rises[-1] - enabled[0]),
        "low": int(extract.logic_level(time, low, time[-1], vdd) is True),
        "coil_dbm": extract.dbm(0.5 * abs(first) ** 2 * extract.COIL_OHM),
        "pad_min_v": float(np.min(pads)),
        "pad_over_v": float(np.max(pads)) - vdd,
        "node_min_v": min(float(np.min(vectors[name].real)) for name in nodes),
        "node_over_v": max(float(np.max(vectors[name].real)) for name in nodes) - vdd,
        "nodes": len(nodes),
    }
    if np.count_nonzero(ramp) > 1:
        figures["ramp_spacing_min_ns"] = 1e9 * float(np.min(np.diff(ramp_times)[1:]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribcoil.ramp")
    parser.add_argument("raw", help="ngspice raw file of the whole run")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        print("ramp: no supply voltage given", file=sys.stderr)
        return 2
    raw = args.raw
    if not os.path.isabs(raw) and "SIGNOFF_DIR" in os.environ:
        raw = os.path.join(os.environ["SIGNOFF_DIR"], raw)
    try:
        figures = ramp_figures(extract.read_raw(raw), vdd)
    except extract.RawError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
