"""Draws doc/img/floorplan.png, the macro's floorplan to scale, and prints its area and buses."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

ROOT = Path(__file__).resolve().parent.parent
CELLS = 15
DRAWN = ("pa_cell", "rf_buf", "det", "cmp")
FLOW_DEF = ROOT / "build/flow/results/sky130hd/ribcoil_cal/base/6_final.def"

# rf_pad is drawn with the pad ring, so its size is the ring's pad opening and ESD frame
PAD_UM = 80.0
GAP_UM = 5.0

# bus widths as ip/ribcoil.spice writes their ladders
SUM_WIDTH_UM = 30.0
CLOCK_WIDTH_UM = 3.0
VSS_WIDTH_UM = 100.0
VDDPA_WIDTH_UM = 60.0
STRAP_LENGTH_UM = 25.0

# a strip between the two halves of the decap carries the supply pins up to the buses
PIN_STRIP_UM = 40.0


def mag_size(path):
    """Width and height in um of a Magic cell, from its own shapes and its subcells' boxes."""
    x1 = y1 = float("inf")
    x2 = y2 = float("-inf")
    layer = None
    transform = None
    scale = 1.0
    for line in path.read_text().splitlines():
        if line.startswith("<<"):
            layer = line.strip("<> ")
            continue
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "magscale":
            scale = int(tokens[1]) / int(tokens[2])
        elif tokens[0] == "use":
            layer = "use"
        elif tokens[0] == "transform":
            transform = [int(value) for value in tokens[1:7]]
        elif tokens[0] == "box" and layer == "use":
            a, b, c, d, e, f = transform
            bx1, by1, bx2, by2 = (int(value) for value in tokens[1:5])
            for x, y in ((bx1, by1), (bx2, by2)):
                px, py = a * x + b * y + c, d * x + e * y + f
                x1, x2, y1, y2 = min(x1, px), max(x2, px), min(y1, py), max(y2, py)
        elif tokens[0] == "rect" and layer not in ("checkpaint", "labels", None):
            bx1, by1, bx2, by2 = (int(value) for value in tokens[1:5])
            x1, x2, y1, y2 = min(x1, bx1), max(x2, bx2), min(y1, by1), max(y2, by2)
    if x1 == float("inf"):
        raise SystemExit(f"{path}: no shapes")
    # the kit's tech file has 0.01 um to a unit before magscale
    unit = 0.01 * scale
    return (x2 - x1) * unit, (y2 - y1) * unit


def die_size(path):
    text = path.read_text()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    if not units or not die:
        raise SystemExit(f"{path}: no DIEAREA")
    x1, y1, x2, y2 = (int(value) / int(units.group(1)) for value in die.groups())
    return x2 - x1, y2 - y1


def decap_plates(path):
    sides = [(float(w), float(l)) for w, l in
             re.findall(r"cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", path.read_text())]
    if not sides:
        raise SystemExit(f"{path}: no MIM plates")
    return sides


def sizes(given):
    found = {}
    for cell in DRAWN:
        mag = ROOT / f"build/layout/{cell}/{cell}.mag"
        if mag.exists():
            found[cell] = mag_size(mag)
        elif cell in given:
            found[cell] = given[cell]
            print(f"{cell}: not built, {given[cell][0]:g} x {given[cell][1]:g} um as given")
        else:
            raise SystemExit(f"{mag} is missing; run make layout or give --size {cell}=WxH")
    if not FLOW_DEF.exists():
        raise SystemExit(f"{FLOW_DEF} is missing; run make flow")
    found["logic"] = die_size(FLOW_DEF)
    return found


def plan(size, plates):
    pitch, cell_h = size["pa_cell"]
    row_w = CELLS * pitch
    centre = row_w / 2
    blocks = []
    wires = []

    def block(name, x, y, w, h, colour):
        blocks.append((name, x, y, w, h, colour))
        return x, y, w, h

    # row and summing buses above it
    for index in range(CELLS):
        block("pa_cell" if index == 7 else "", index * pitch, 0, pitch, cell_h, "#9ecae1")
    y = cell_h + GAP_UM
    wires.append(("sump", 0, y, row_w, SUM_WIDTH_UM, "#e6550d"))
    y_sumn = y + SUM_WIDTH_UM + GAP_UM
    wires.append(("sumn", 0, y_sumn, row_w, SUM_WIDTH_UM, "#fd8d3c"))

    # pads at the row's centre, det and cmp beside OUTP's side
    y_pad = y_sumn + SUM_WIDTH_UM + GAP_UM
    block("OUTP", centre - GAP_UM - PAD_UM, y_pad, PAD_UM, PAD_UM, "#fdd0a2")
    block("OUTN", centre + GAP_UM, y_pad, PAD_UM, PAD_UM, "#fdd0a2")
    det_w, det_h = size["det"]
    cmp_w, cmp_h = size["cmp"]
    det_x = centre - 2 * GAP_UM - PAD_UM - det_w
    block("det", det_x, y_pad, det_w, det_h, "#a1d99b")
    block("cmp", det_x - GAP_UM - cmp_w, y_pad, cmp_w, cmp_h, "#74c476")
    logic_w, logic_h = size["logic"]
    block("logic", centre + 2 * GAP_UM + PAD_UM, y_pad, logic_w, logic_h, "#dadaeb")
    top = y_pad + max(PAD_UM, det_h, cmp_h, logic_h)

    # clock buses and rf_buf under the row
    y = -GAP_UM - CLOCK_WIDTH_UM
    wires.append(("ckp", 0, y, row_w, CLOCK_WIDTH_UM, "#756bb1"))
    y -= CLOCK_WIDTH_UM + CLOCK_WIDTH_UM
    wires.append(("ckn", 0, y, row_w, CLOCK_WIDTH_UM, "#9e9ac8"))
    buf_w, buf_h = size["rf_buf"]
    y -= GAP_UM + buf_h
    block("rf_buf", centre - buf_w / 2, y, buf_w, buf_h, "#fc9272")

    # supply buses, then the decap in two halves about the pin strip
    y -= GAP_UM + VSS_WIDTH_UM
    wires.append(("VSS", 0, y, row_w, VSS_WIDTH_UM, "#bdbdbd"))
    y -= GAP_UM + VDDPA_WIDTH_UM
    wires.append(("VDDPA", 0, y, row_w, VDDPA_WIDTH_UM, "#fee391"))
    rows = 2
    per_row = len(plates) // rows
    half = per_row // 2
    side = max(w for w, _ in plates)
    y -= GAP_UM
    for row in range(rows):
        y_plate = y - (row + 1) * side - row * GAP_UM
        for column in range(per_row):
            offset = column - half
            x = centre + PIN_STRIP_UM / 2 + offset * (side + GAP_UM) + (0 if offset >= 0 else GAP_UM - PIN_STRIP_UM)
            block("decap" if (row, column) == (0, 0) else "", x, y_plate, side, side, "#c7e9c0")
    bottom = y - rows * side - (rows - 1) * GAP_UM
    wires.append(("pins", centre - PIN_STRIP_UM / 2 + GAP_UM, bottom, PIN_STRIP_UM - 2 * GAP_UM,
                  y - bottom, "#fee391"))

    left = min(0.0, *(x for _, x, _, _, _, _ in blocks))
    right = max(row_w, *(x + w for _, x, _, w, _, _ in blocks))
    outline = (left, bottom, right - left, top - bottom)
    return blocks, wires, outline, row_w


def draw(blocks, wires, outline, output):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    x0, y0, width, height = outline
    axes.add_patch(Rectangle((x0, y0), width, height, fill=False, linewidth=1.2))
    for name, x, y, w, h, colour in wires:
        axes.add_patch(Rectangle((x, y), w, h, facecolor=colour, edgecolor="none"))
        if name in ("sump", "sumn", "VSS", "VDDPA"):
            axes.text(x + 8, y + h / 2, name, fontsize=6, va="center")
    for name, x, y, w, h, colour in blocks:
        axes.add_patch(Rectangle((x, y), w, h, facecolor=colour, edgecolor="black", linewidth=0.3))
        if name and w < 40:
            axes.text(x + w + 4, y + h / 2, name, fontsize=6, va="center")
        elif name:
            axes.text(x + w / 2, y + h / 2, name, fontsize=6, ha="center", va="center")
    axes.text(x0 + width - 8, y0 - 25, "CKP, CKN under the row", fontsize=6, ha="right")
    axes.set_xlim(x0 - 20, x0 + width + 20)
    axes.set_ylim(y0 - 40, y0 + height + 20)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--size", action="append", default=[], metavar="CELL=WxH",
                        help="size in um of a block that is not built yet")
    parser.add_argument("--out", default=str(ROOT / "doc/img/floorplan.png"))
    args = parser.parse_args()
    given = {}
    for item in args.size:
        cell, _, dims = item.partition("=")
        w, _, h = dims.partition("x")
        given[cell] = (float(w), float(h))

    size = sizes(given)
    plates = decap_plates(ROOT / "cells/decap.spice")
    blocks, wires, outline, row_w = plan(size, plates)
    draw(blocks, wires, outline, args.out)

    _, _, width, height = outline
    print(f"macro {width:.1f} x {height:.1f} um, {width * height / 1e6:.3f} mm2")
    for name in ("sump", "sumn", "ckp", "ckn", "VSS", "VDDPA"):
        print(f"{name} bus {row_w:.1f} um")
    print(f"pad straps {STRAP_LENGTH_UM:.0f} um each")
    print(f"clock bus from rf_buf to either end {row_w / 2:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
