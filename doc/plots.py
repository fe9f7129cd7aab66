# Writes the datasheet's curves in doc/img from signoff runs of signoff/ribcoil.toml
# (default build/signoff/ribcoil): their spec/values.csv, the model bench's sweeps and the
# figures that pa_full, cal and model_part print. Several run folders may be given, as when
# benches were run one at a time.
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
WINDOW_DBM = (12.5, 15.5)
METADATA = {"Software": "doc/plots.py from a signoff run of signoff/ribcoil.toml"}
PART_CODE = 12
TRIMS = range(-4, 4)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_values(path, values):
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append((row["where"], float(row["value"])))


def read_sweep(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 16:
        raise ValueError(f"{path}: {len(rows)} codes, expected 16")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def save(figure, axes, path):
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata=METADATA)
    plt.close(figure)


def bench_figures(runs, bench, corner):
    """Every "name = value" that a bench printed at a corner, from its post and command logs."""
    found = {}
    for run in runs:
        folder = run / "spec" / bench / corner
        for log in ("run.log", "command.log", "post.log"):
            path = folder / log
            if not path.exists():
                continue
            for line in path.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
        if found:
            return found
    raise FileNotFoundError(f"no figures of {bench} at {corner} in {', '.join(map(str, runs))}")


def transistor_points(runs, corner, name):
    """Transistor figures at code 12, at the calibrated code and at full code."""
    part = bench_figures(runs, "model_part", corner)
    calibrated = bench_figures(runs, "cal", corner)
    full = bench_figures(runs, "pa_full", corner)
    names = {"coil_dbm": (f"coil_dbm_{PART_CODE}_transistors", "coil_dbm", "coil_dbm"),
             "eff_pct": (f"eff_{PART_CODE}_transistors_pct", "eff_pct", "eff_pct"),
             "supply_mw": (f"psupply_{PART_CODE}_transistors_mw", "psupply_mw", "psupply_mw")}[name]
    return [(PART_CODE, part[names[0]]), (int(calibrated["code"]), calibrated[names[1]]),
            (15, full[names[2]])]


def plot_against_code(runs, sweeps, column, label, path, window=None):
    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    if window:
        axes.axhspan(*window, color="0.9", label="calibrated window")
    for corner, sweep in sweeps.items():
        axes.plot(sweep["code"][1:], sweep[column][1:], "-", color=COLOURS[corner], label=f"{corner} model")
        codes, points = zip(*transistor_points(runs, corner, column))
        axes.plot(codes, points, "o", mfc="none", color=COLOURS[corner])
    axes.plot([], [], "o", mfc="none", color="0.3", label="transistors: code 12, calibrated, 15")
    axes.set_xlabel("code (enabled cells)")
    axes.set_ylabel(label)
    axes.set_xticks(range(1, 16, 2))
    save(figure, axes, path)


def trimmed(code, trim):
    """The logic's trim table: code times 10^(trim/20), halves rounded up, held to 0..15."""
    return min(15, math.floor(code * 10 ** (trim / 20) + 0.5))


def plot_trim(runs, sweeps, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    axes.axhspan(*WINDOW_DBM, color="0.9", label="calibrated window at TRIM 0")
    for corner, sweep in sweeps.items():
        code = int(bench_figures(runs, "cal", corner)["code"])
        powers = [sweep["coil_dbm"][trimmed(code, trim)] for trim in TRIMS]
        axes.plot(list(TRIMS), powers, "o-", color=COLOURS[corner], label=f"{corner}, calibrated code {code}")
    axes.set_xlabel("TRIM")
    axes.set_ylabel("coil power (dBm)")
    save(figure, axes, path)


def plot_spread(values, path):
    samples = [value for where, value in values.get("calibration_spread", []) if "sample" in where]
    if len(samples) != 30:
        raise ValueError(f"calibration_spread has {len(samples)} samples, expected 30")
    figure, axes = plt.subplots(figsize=(5.5, 3.0))
    axes.axhspan(*WINDOW_DBM, color="0.9", label="specification window")
    axes.plot(range(1, 31), samples, "o", color="tab:blue", label="model, ss_cold, one sample each")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("calibrated coil power (dBm)")
    axes.set_ylim(12.0, 16.0)
    save(figure, axes, path)


def find_sweep(runs, corner):
    for run in runs:
        path = run / "spec" / "model" / corner / "sweep.csv"
        if path.exists():
            return read_sweep(path)
    raise FileNotFoundError(f"no model sweep at {corner} in {', '.join(map(str, runs))}")


def main():
    runs = [Path(arg) for arg in sys.argv[1:]] or [Path("build/signoff/ribcoil")]
    values = {}
    for run in runs:
        read_values(run / "spec" / "values.csv", values)
    sweeps = {corner: find_sweep(runs, corner) for corner in CORNERS}
    images = Path("doc/img")
    images.mkdir(parents=True, exist_ok=True)
    plot_against_code(runs, sweeps, "coil_dbm", "coil power (dBm)", images / "coil_vs_code.png", WINDOW_DBM)
    plot_against_code(runs, sweeps, "eff_pct", "efficiency (%)", images / "efficiency_vs_code.png")
    plot_against_code(runs, sweeps, "supply_mw", "supply power (mW)", images / "supply_vs_code.png")
    plot_trim(runs, sweeps, images / "coil_vs_trim.png")
    plot_spread(values, images / "spread.png")


if __name__ == "__main__":
    main()
