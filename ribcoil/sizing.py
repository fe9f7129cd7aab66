"""Switch sizing for the pa_cell array by the optimal-switch-width method.

The method and its equations are those of the talk "A 25-dBm 1-GHz Power
Amplifier Integrated in CMOS 180nm for Wireless Power Transferring" (sections
"Efficiency" and "Function to be optimized"). The kit parameters a and b are
extracted here with ngspice at the corner that signoff hands over.
"""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

# operating point of the method
P_OUT = 50e-3
F_CARRIER = 990e6
R_LOAD = 40.0

# chosen switches, used as they are in cells/pa_cell.spice
CELLS = 15
LENGTH_UM = 0.15
FINGER_UM = 4.5
NFET_FINGERS = 18
PFET_FINGERS = 40

# reference half-bridge for a and b, half of one cell's half-bridge
REF_NFET_FINGERS = NFET_FINGERS // 2
REF_PFET_FINGERS = PFET_FINGERS // 2

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SizingError(RuntimeError):
    pass


def r_p(vdd, p_out):
    v_h = 4 / math.pi * vdd
    return v_h**2 / (2 * p_out)


def inverse_efficiency(w, a, b, vdd, f, p_out):
    term_switch = 8 * vdd**2 * w / (math.pi**2 * a * p_out) - 2
    return (math.pi**2 / 8
            + math.pi**2 / 8 / term_switch
            + b * w * vdd**2 * f / p_out)


def w_opt(a, b, vdd, f, p_out):
    return math.pi**2 * a * p_out / (8 * vdd**2) * (1 / math.sqrt(a * b * f) + 2)


def rs_opt(a, b, vdd, f, p_out):
    return 8 * vdd**2 / (math.pi**2 * p_out) / (1 + 2 * math.sqrt(a * b * f))


def efficiency_bound(a, b, f):
    abf = a * b * f
    return 1 / (math.pi**2 / 8 * (1 + 2 * math.sqrt(abf) + 2 * abf))


def w_opt_numeric(a, b, vdd, f, p_out):
    # the loss has a pole where the switch term's denominator reaches zero
    w_pole = 2 * math.pi**2 * a * p_out / (8 * vdd**2)
    result = minimize_scalar(
        lambda x: inverse_efficiency(math.exp(x), a, b, vdd, f, p_out),
        bounds=(math.log(w_pole) + 1e-6, math.log(w_pole) + math.log(1e4)),
        method="bounded", options={"xatol": 1e-7})
    if not result.success:
        raise SizingError(f"no numeric minimum: {result.message}")
    return math.exp(result.x)


def efficiency_at_load(w, a, b, vdd, f, r_s):
    r_switch = a / w
    p_dc = vdd**2 / (r_s + r_switch)
    p_fundamental = 8 * vdd**2 * r_s / (math.pi**2 * (r_s + r_switch)**2)
    p_drive = b * w * vdd**2 * f
    return p_fundamental / (p_dc + p_drive), p_fundamental


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise SizingError(f"figure {name} missing from ngspice output")
        try:
            value = float(found[name])
        except ValueError:
            raise SizingError(f"figure {name} unreadable: {found[name]!r}") from None
        if not math.isfinite(value):
            raise SizingError(f"figure {name} is {value}")
        figures[name] = value
    return figures


def run_ngspice(deck, name, workdir, names):
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                         capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SizingError(f"ngspice failed on {name} (exit {run.returncode})")
    return read_figures(run.stdout, names)


def device(name, drain, gate, source, body, kind, fingers):
    width = fingers * FINGER_UM
    area = 0.29 * width
    perimeter = width + 0.58 * fingers
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 "
            f"L={LENGTH_UM} W={width:g} nf={fingers} ad={area:g} as={area:g} "
            f"pd={perimeter:g} ps={perimeter:g}\n")


def on_resistance_deck(header, vdd, vds_n, vds_p):
    return (
        "reference switches at their conduction drop\n"
        f".include {header}\n"
        f"vdn dn 0 {vds_n:.6g}\n"
        f"vgn gn 0 {vdd}\n"
        + device("xn", "dn", "gn", "0", "0", "nfet", REF_NFET_FINGERS)
        + f"vsp sp 0 {vdd}\n"
        f"vdp dp 0 {vdd - vds_p:.6g}\n"
        + device("xp", "dp", "0", "sp", "sp", "pfet", REF_PFET_FINGERS)
        + ".control\nop\n"
        f"let ron_ohm = {vds_n:.6g} / (-i(vdn))\n"
        f"let rop_ohm = {vds_p:.6g} / i(vdp)\n"
        "print ron_ohm rop_ohm\n.endc\n.end\n")


def gate_charge_deck(header, vdd):
    period = 1 / F_CARRIER
    edge = 50e-12
    width = period / 2 - edge
    start = 2 * period
    stop = start + edge + width
    load = R_LOAD / 2 * CELLS * NFET_FINGERS / REF_NFET_FINGERS
    return (
        "reference half-bridge, gate charge per carrier period\n"
        f".include {header}\n"
        f"vsup sup 0 {vdd}\n"
        f"vmid mid 0 {vdd / 2}\n"
        f"vgn gn 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})\n"
        f"vgp gp 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})\n"
        + device("xn", "sw", "gn", "0", "0", "nfet", REF_NFET_FINGERS)
        + device("xp", "sw", "gp", "sup", "sup", "pfet", REF_PFET_FINGERS)
        + f"rload sw mid {load:g}\n"
        f".tran 1p {3 * period} 0 1p\n"
        ".control\nrun\n"
        f"meas tran qn integ i(vgn) from={start} to={stop} > /dev/null\n"
        f"meas tran qp integ i(vgp) from={start} to={stop} > /dev/null\n"
        "let qn_fc = -qn * 1e15\n"
        "let qp_fc = -qp * 1e15\n"
        "print qn_fc qp_fc\n.endc\n.end\n")


def pair_deck(header, vdd):
    lines = [
        "switch pair of the whole array in series with the load\n",
        f".include {header}\n",
        f"vsup sup 0 {vdd}\n",
        f"rload pd nd {R_LOAD}\n",
    ]
    for index in range(1, CELLS + 1):
        lines.append(device(f"xp{index}", "pd", "0", "sup", "sup", "pfet", PFET_FINGERS))
        lines.append(device(f"xn{index}", "nd", "sup", "0", "0", "nfet", NFET_FINGERS))
    lines += [
        ".control\nop\n",
        f"let current = (v(pd) - v(nd)) / {R_LOAD}\n",
        f"let rpair_ohm = ({vdd} - v(pd) + v(nd)) / current\n",
        "print rpair_ohm\n.endc\n.end\n",
    ]
    return "".join(lines)


def drive_deck(header, netlist, vdd):
    period = 1 / F_CARRIER
    edge = 50e-12
    width = period / 2 - edge
    inductance = 1 / ((2 * math.pi * F_CARRIER)**2 * 2.85e-12)
    return (
        "one enabled pa_cell, driver supply power\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f"vdd vdd 0 {vdd}\n"
        f"vddpa vddpa 0 {vdd}\n"
        f"vmid mid 0 {vdd / 2}\n"
        f"ven en 0 {vdd}\n"
        f"vckp ckpsrc 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})\n"
        f"vckn cknsrc 0 pulse({vdd} 0 0 {edge} {edge} {width} {period})\n"
        "rckp ckpsrc ckp 100\n"
        "rckn cknsrc ckn 100\n"
        "xcell ckp ckn en outp outn vdd vddpa 0 pa_cell\n"
        f"lp outp lpr {inductance:g}\n"
        f"rp lpr mid {R_LOAD / 2 * CELLS:g}\n"
        f"ln outn lnr {inductance:g}\n"
        f"rn lnr mid {R_LOAD / 2 * CELLS:g}\n"
        f".tran 1p {12 * period} {8 * period} 2p\n"
        ".control\nrun\n"
        "linearize i(vdd)\n"
        f"let pcell_mw = -mean(i(vdd)) * {vdd} * 1e3\n"
        "print pcell_mw\n.endc\n.end\n")


def extract_a(header, workdir, vdd):
    # on-resistance depends a little on the drop, so iterate it to the array's
    # own conduction current as the method's design steps do
    width_ref = REF_NFET_FINGERS * FINGER_UM
    width_array = CELLS * NFET_FINGERS * FINGER_UM
    vds_n = vds_p = 0.05
    for step in range(8):
        figures = run_ngspice(on_resistance_deck(header, vdd, vds_n, vds_p),
                              f"ron{step}", workdir, ["ron_ohm", "rop_ohm"])
        r_n = figures["ron_ohm"] * width_ref / width_array
        r_p = figures["rop_ohm"] * width_ref / width_array
        current = vdd / (R_LOAD + r_n + r_p)
        new_n, new_p = current * r_n, current * r_p
        settled = abs(new_n - vds_n) < 1e-5 and abs(new_p - vds_p) < 1e-5
        vds_n, vds_p = new_n, new_p
        if settled:
            break
    else:
        raise SizingError("conduction drop did not settle")
    a = (figures["ron_ohm"] + figures["rop_ohm"]) * width_ref * 1e-6
    return a, vds_n, vds_p


def extract_b(header, workdir, vdd):
    figures = run_ngspice(gate_charge_deck(header, vdd), "gate", workdir,
                          ["qn_fc", "qp_fc"])
    width_ref = REF_NFET_FINGERS * FINGER_UM * 1e-6
    # both half-bridges toggle all four switch gates every period
    return 2 * (figures["qn_fc"] + figures["qp_fc"]) * 1e-15 / (vdd * width_ref)


def write_curve(path, a, b, vdd):
    widths = np.geomspace(0.2e-3, 10e-3, 60)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["width_um", "rsw_ohm", "pout_mw", "pdrive_mw", "eta_pct"])
        for w in widths:
            eta, p_fundamental = efficiency_at_load(w, a, b, vdd, F_CARRIER, R_LOAD)
            writer.writerow([f"{w * 1e6:.1f}", f"{a / w:.4g}",
                             f"{p_fundamental * 1e3:.4g}",
                             f"{b * w * vdd**2 * F_CARRIER * 1e3:.4g}",
                             f"{eta * 100:.4g}"])


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir.mkdir(parents=True, exist_ok=True)

    a, vds_n, vds_p = extract_a(header, workdir, vdd)
    b = extract_b(header, workdir, vdd)

    width = CELLS * NFET_FINGERS * FINGER_UM * 1e-6
    width_opt = w_opt(a, b, vdd, F_CARRIER, P_OUT)
    width_numeric = w_opt_numeric(a, b, vdd, F_CARRIER, P_OUT)
    r_pair = run_ngspice(pair_deck(header, vdd), "pair", workdir, ["rpair_ohm"])["rpair_ohm"]
    p_cell = run_ngspice(drive_deck(header, netlist, vdd), "drive", workdir, ["pcell_mw"])["pcell_mw"]
    eta_load, _ = efficiency_at_load(width, a, b, vdd, F_CARRIER, R_LOAD)
    write_curve(workdir / "efficiency.csv", a, b, vdd)

    figures = {
        "rp_ohm": r_p(vdd, P_OUT),
        "a_mohm_m": a * 1e3,
        "b_nf_m": b * 1e9,
        "wopt_um": width_opt * 1e6,
        "wopt_err_pct": abs(width_numeric - width_opt) / width_opt * 100,
        "rsopt_ohm": rs_opt(a, b, vdd, F_CARRIER, P_OUT),
        "rsw_opt_ohm": a / width_opt,
        "eta_max_pct": efficiency_bound(a, b, F_CARRIER) * 100,
        "w_um": width * 1e6,
        "w_over_wopt": width / width_opt,
        "pn_ratio": PFET_FINGERS / NFET_FINGERS,
        "rsw_ohm": a / width,
        "rsw_sim_ohm": r_pair,
        "rsw_err_pct": abs(r_pair - a / width) / (a / width) * 100,
        "vdsn_mv": vds_n * 1e3,
        "vdsp_mv": vds_p * 1e3,
        "pgate_mw": b * width * vdd**2 * F_CARRIER * 1e3,
        "pdrive_mw": p_cell * CELLS,
        "eta_load_pct": eta_load * 100,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SizingError, KeyError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
