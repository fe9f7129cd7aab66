# Writes the datasheet's curves in doc/img from signoff runs of signoff/ribcoil.toml
# (default build/signoff/ribcoil): their spec/values.csv and the model bench's sweeps.
# Several run folders may be given, as when benches were run one at a time.
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
WINDOW_DBM = (12.5, 15.5)
METADATA = {"Software": "doc/plots.py from a signoff run of signoff/ribcoil.toml"}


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


def corner_value(values, row, corner):
    for where, value in values.get(row, []):
        if where == corner:
            return value
    raise KeyError(f"{row} at {corner} is not in values.csv")


def save(figure, axes, path):
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata=METADATA)
    plt.close(figure)


def plot_against_code(sweeps, values, column, row, label, path, window=None):
    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    if window:
        axes.axhspan(*window, color="0.9", label="calibrated window")
    for corner, sweep in sweeps.items():
        axes.plot(sweep["code"][1:], sweep[column][1:], "-", color=COLOURS[corner], label=f"{corner} model")
        axes.plot(15, corner_value(values, row, corner), "o", mfc="none", color=COLOURS[corner])
    axes.plot([], [], "o", mfc="none", color="0.3", label="transistors, full code")
    axes.set_xlabel("code (enabled cells)")
    axes.set_ylabel(label)
    axes.set_xticks(range(1, 16, 2))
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
    plot_against_code(sweeps, values, "coil_dbm", "coil_power", "coil power (dBm)",
                      images / "coil_vs_code.png", WINDOW_DBM)
    plot_against_code(sweeps, values, "eff_pct", "efficiency", "efficiency (%)",
                      images / "efficiency_vs_code.png")
    plot_spread(values, images / "spread.png")


if __name__ == "__main__":
    main()
