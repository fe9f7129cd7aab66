"""Real-number model of the code-to-amplitude loop, with its parameters simulated at the corner.

Each bench runs the block benches it needs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (or
takes another bench's run of the same deck from build/model_cache), hands their figures to the
SystemVerilog model in Icarus, and prints the model's figures.
"""

import argparse
import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from ribcoil import extract

ROOT = Path(__file__).resolve().parent.parent
CARRIER_HZ = extract.CARRIER_HZ
PERIOD_S = 1 / CARRIER_HZ
CELLS = extract.CELLS
COIL_OHM = extract.COIL_OHM
HARMONICS = tuple(range(1, 16))

# the switch bench starts from the arrays' running average and keeps ten periods after
# fifty, against the coil loop's slowest mode of 6 to 12 ns. At tt its phasors moved by
# 0.0003 dB at the fundamental, at most 0.2% at the harmonics and 0.1% in the supply power
# from 90 periods to 60
SWITCH_PERIODS = 60
SWITCH_KEPT = 10

# the clock buses' wiring of the top level and the cells' clock pins are added as capacitors
BUFFER_PERIODS = 8
BUFFER_KEPT = 4

# frequencies of the common-mode fits, near each corner
PAD_BIAS_HZ = 2.5e6
COUPLING_HZ = 70e6

# detector stimulus as shares of the full-code pad wave. The deck walks from the share 1.0
# outward, a share at a time, until HOLD - REPL changes sign, so a threshold near the design
# value costs two runs a wave, and one far out, as a mis-drawn tap puts it, a few more
DETECTOR_SCALES = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
DETECTOR_START = DETECTOR_SCALES.index(1.0)
# points of the synthesised pad wave
WAVE_POINTS = 1440
# the detector deck's largest time step. Against 5 ps, 20 ps moved the threshold share by
# 0.05% and HOLD - REPL by 0.3 mV at most, left the comparator's trip where it was, and
# took a third to two fifths of the time (ff_cold, and one mismatch sample at ss_cold)
DETECTOR_STEP = "20p"

# part-code switch bench: 4 enabled cells and 1 parked one stand for code 12 in a third of
# the board, where the slow corners calibrate. At tt its phasors moved by 0.0003 dB from 60
# to 90 periods, and from 40 to 60 by 0.002 dB at the fundamental, at most 0.8% at the
# harmonics and 0.5% in the supply power, so it stops at 40 for a third less time
PART_ENABLED = 4
PART_PARKED = 1
PART_CODE = CELLS * PART_ENABLED // (PART_ENABLED + PART_PARKED)
PART_PERIODS = 40

# p pad extremes over the whole-circuit runs' kept window, as extract reads it; the code of
# bench/part_code.sp
AGREE_PERIODS = 40
AGREE_CODE = 12
PARKED_NODE = re.compile(r"^v\(xip\.xcell(\d+)\.s[pn]\)$")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
BENCH_INCLUDE = re.compile(r"^(\.include\s+)((?:bench|ip)/\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class ModelError(RuntimeError):
    pass


# running the tools

# no wall-clock limit here: a run's length follows the load of the machine, and the
# bench's own minutes in the signoff configuration bound the whole command
def run(command, workdir, log_name):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{log_name}: {error}") from error
    (workdir / f"{log_name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{log_name} exited with {result.returncode}; see {log_name}.log")
    return result.stdout


# the block benches that model, model_agree and model_part run alike at a corner are
# simulated once in a build: a run is kept in build/model_cache under a hash of its deck and
# of the files that the deck includes, comment lines left out, and a bench that meets the
# same hash takes the run's output, log and files from there. A lock a hash makes a second
# bench wait for a run in progress
CACHE = ROOT / "build" / "model_cache"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def deck_key(deck, name, workdir):
    digest = hashlib.sha256(name.encode())
    for line in deck.splitlines():
        match = INCLUDE.match(line)
        lines = [line]
        if match:
            path = workdir / match.group(1)
            try:
                lines = path.read_text().splitlines()
            except OSError as error:
                raise ModelError(f"{name}: cannot read the included {path}: {error.strerror}") from error
        for kept in lines:
            if kept.strip() and not kept.lstrip().startswith("*"):
                digest.update(kept.rstrip().encode() + b"\n")
    return digest.hexdigest()


def files_of(workdir):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size)
            for path in workdir.iterdir() if path.is_file()}


def shared_run(deck, name, workdir):
    key = deck_key(deck, name, workdir)
    CACHE.mkdir(parents=True, exist_ok=True)
    entry = CACHE / key
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not entry.is_dir():
            before = files_of(workdir)
            output = run(["ngspice", "-b", f"{name}.sp"], workdir, name)
            made = [file for file, stamp in files_of(workdir).items()
                    if before.get(file) != stamp and file not in (f"{name}.sp", f"{name}.log")]
            staging = CACHE / f"{key}.new"
            shutil.rmtree(staging, ignore_errors=True)
            staging.mkdir()
            for file in made:
                shutil.copy2(workdir / file, staging / file)
            (staging / "run.stdout").write_text(output)
            shutil.copy2(workdir / f"{name}.log", staging / "run.log")
            staging.rename(entry)
            return output
    for path in entry.iterdir():
        if path.name not in ("run.stdout", "run.log"):
            shutil.copy2(path, workdir / path.name)
    log = (entry / "run.log").read_text()
    (workdir / f"{name}.log").write_text(f"{log}\nmodel: the run of this deck was taken from {entry}\n")
    return (entry / "run.stdout").read_text()


def ngspice(deck, name, workdir, shared=False):
    (workdir / f"{name}.sp").write_text(deck)
    if shared:
        output = shared_run(deck, name, workdir)
    else:
        output = run(["ngspice", "-b", f"{name}.sp"], workdir, name)
    # ngspice exits 0 after many errors, so its log is read for them
    log = (workdir / f"{name}.log").read_text()
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "warning from checkvalid" in lowered \
                or "simulation interrupted" in lowered \
                or "timestep too small" in lowered or "aborted" in lowered:
            raise ModelError(f"{name}: {line.strip()}")
    return output


def figures(text, names, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{source} printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ModelError(f"{source} printed {name} as {found[name]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{source} printed {name} = {value}")
        values[name] = value
    return values


def read_columns(path, count):
    """Columns of an ngspice wrdata file: the scale, then each vector (complex as two)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path.name}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] % count:
        raise ModelError(f"{path.name}: {table.shape[0]} rows of {table.shape[1]} columns "
                         f"for {count} vectors")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path.name}: holds a non-finite number")
    width = table.shape[1] // count
    scale = table[:, 0]
    vectors = []
    for index in range(count):
        block = table[:, index * width:(index + 1) * width]
        if not np.array_equal(block[:, 0], scale):
            raise ModelError(f"{path.name}: vector {index} has its own scale")
        vectors.append(block[:, 1] if width == 2 else block[:, 1] + 1j * block[:, 2])
    return scale, vectors


# netlist

def subcircuits(text):
    """Subcircuit bodies by lower-case name, continuation lines joined, and the lines outside them."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    bodies, outside, name = {}, [], None
    for line in lines:
        start = SUBCKT.match(line)
        if name is None and start:
            name = start.group(1).lower()
            bodies[name] = [line]
        elif name is not None:
            bodies[name].append(line)
            if ENDS.match(line):
                name = None
        else:
            outside.append(line)
    if name is not None:
        raise ModelError(f"subcircuit {name} has no .ends")
    return bodies, outside


def passive_cell(body):
    """pa_cell as its unit capacitors and the wiring capacitance at its outputs.

    The switch nodes become the CKP and CKN ports, where the transfer bench drives them.
    Couplings from the outputs to the cell's gate nets are below a femtofarad and are left out.
    """
    ports = {"sp": "CKP", "sn": "CKN", "outp": "OUTP", "outn": "OUTN",
             "vdd": "VDD", "vddpa": "VDDPA", "vss": "VSS"}
    kept = []
    for line in body[1:-1]:
        tokens = line.split()
        if len(tokens) < 4 or tokens[0].startswith("*"):
            continue
        kind = tokens[0][0].lower()
        mim = kind == "x" and "cap_mim" in tokens[3].lower()
        if kind != "c" and not mim:
            continue
        nodes = [tokens[1].lower(), tokens[2].lower()]
        if not set(nodes) & {"outp", "outn"} or not set(nodes) <= set(ports):
            continue
        kept.append(" ".join([tokens[0], ports[nodes[0]], ports[nodes[1]]] + tokens[3:]))
    if sum("cap_mim" in line.lower() for line in kept) < 2:
        raise ModelError("pa_cell in the netlist has no unit capacitors at its outputs")
    return [".subckt pa_cell CKP CKN EN OUTP OUTN VDD VDDPA VSS"] + kept + [".ends pa_cell"]


def transfer_netlist(netlist):
    """The netlist with pa_cell reduced to its capacitors and rf_buf to a through connection."""
    bodies, outside = subcircuits(Path(netlist).read_text())
    for name in ("pa_cell", "rf_buf"):
        if name not in bodies:
            raise ModelError(f"the netlist has no subcircuit {name}")
    lines = list(outside)
    for name, body in bodies.items():
        if name not in ("pa_cell", "rf_buf"):
            lines += body
    lines += passive_cell(bodies["pa_cell"])
    lines += [".subckt rf_buf INP INN CKP CKN VDD VSS", "VTHROUGHP INP CKP 0",
              "VTHROUGHN INN CKN 0", ".ends rf_buf"]
    return "\n".join(lines) + "\n"


def transfer_top():
    """The top level with its clock buses shorted and unloaded.

    The transfer bench drives the switch nodes through the clock pins, and the buses' ladder
    would otherwise stand in series with the units.
    """
    lines = []
    for line in (ROOT / "ip/ribcoil.spice").read_text().splitlines():
        tokens = line.split()
        if tokens and re.fullmatch(r"[rc]ck[pn]\d+", tokens[0].lower()):
            if tokens[0][0].lower() == "r":
                lines.append(f"V{tokens[0][1:]} {tokens[1]} {tokens[2]} 0")
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def project_deck(path, header, netlist):
    """A bench deck of the project, with the corner's models and cells and absolute includes."""
    text = (ROOT / path).read_text()
    title, _, body = text.partition("\n")
    body = BENCH_INCLUDE.sub(lambda match: f"{match.group(1)}{ROOT / match.group(2)}", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ModelError(f"cannot read {text!r} as a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9}.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def share_of_board(cells=1):
    """The package, network and coil of bench/board.spice at 15/cells times their impedance.

    A group of cells sees exactly this when all fifteen switch together.
    """
    bodies, _ = subcircuits((ROOT / "bench/board.spice").read_text())
    lines = []
    for name in ("bondwire", "rf_package", "supply_package", "network"):
        if name not in bodies:
            raise ModelError(f"bench/board.spice has no subcircuit {name}")
        header = bodies[name][0].split()
        lines.append(" ".join([".subckt", f"{name}_share"] + header[2:]))
        for line in bodies[name][1:-1]:
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            kind = tokens[0][0].lower()
            if kind in "rl" and len(tokens) == 4:
                lines.append(f"{' '.join(tokens[:3])} {CELLS * spice_number(tokens[3]) / cells:.9g}")
            elif kind == "c" and len(tokens) == 4:
                lines.append(f"{' '.join(tokens[:3])} {spice_number(tokens[3]) * cells / CELLS:.9g}")
            elif kind == "x":
                lines.append(f"{' '.join(tokens[:-1])} {tokens[-1]}_share")
            else:
                raise ModelError(f"bench/board.spice: cannot scale {line.strip()!r}")
        lines.append(f".ends {name}_share")
    return "\n".join(lines)


def share_of_decap(netlist, cells=1):
    """The on-chip decoupling with every capacitor and resistor cells/15 as wide."""
    bodies, _ = subcircuits(Path(netlist).read_text())
    if "decap" not in bodies:
        raise ModelError("the netlist has no subcircuit decap")
    lines = [bodies["decap"][0].replace("decap", "decap_share", 1)]
    for line in bodies["decap"][1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        widths = [index for index, token in enumerate(tokens) if token.lower().startswith("w=")]
        passive = len(tokens) > 3 and ("cap_mim" in tokens[3] or "__res_" in tokens[3])
        if tokens[0][0].lower() != "x" or not passive or len(widths) != 1:
            raise ModelError(f"decap: cannot take a share of {line.strip()!r}")
        width = spice_number(tokens[widths[0]][2:])
        tokens[widths[0]] = f"w={width * cells / CELLS:.6g}"
        lines.append(" ".join(tokens))
    lines.append(".ends decap_share")
    return "\n".join(lines)


# block benches

def switch_deck(header, netlist, enabled=1, parked=0, name="switch", periods=SWITCH_PERIODS):
    """Enabled and parked cells side by side into their share of the board, decap and buses.

    With one enabled cell alone this is the full-code switch bench; with parked cells beside
    the enabled ones it stands for code 15 * enabled / (enabled + parked).
    """
    cells = enabled + parked
    if enabled < 1 or parked < 0:
        raise ModelError(f"a switch bench needs an enabled cell ({enabled} enabled, {parked} parked)")
    stop = periods * PERIOD_S
    start = (periods - SWITCH_KEPT - 0.1) * PERIOD_S
    drivers = []
    for index in range(cells):
        drivers += [
            f"xdrvp{index} hostpr 0 0 vhost vhost drvp sky130_fd_sc_hd__inv_2",
            f"xdrvn{index} hostnr 0 0 vhost vhost drvn sky130_fd_sc_hd__inv_2",
            f"xbusp{index}p busp drvp vddbus vddbus sky130_fd_pr__pfet_01v8 L=0.15 W=1.87 nf=1 ad=0.54 as=0.54 pd=4.32 ps=4.32",
            f"xbusp{index}n busp drvp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.93 nf=1 ad=0.27 as=0.27 pd=2.44 ps=2.44",
            f"xbusn{index}p busn drvn vddbus vddbus sky130_fd_pr__pfet_01v8 L=0.15 W=1.87 nf=1 ad=0.54 as=0.54 pd=4.32 ps=4.32",
            f"xbusn{index}n busn drvn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.93 nf=1 ad=0.27 as=0.27 pd=2.44 ps=2.44",
        ]
    array = [f"xcell{index} ckp ckn {'en' if index < enabled else '0'} outp outn vdd vddpacell vsscell pa_cell"
             for index in range(cells)]
    starts = " ".join(f"v(xcell{index}.s{side})={'{vdd/2}' if index < enabled else '0'}"
                      for index in range(cells) for side in "pn")
    nodes = " ".join(f"v(xcell{index}.sp) v(xcell{index}.sn)" for index in range(cells))
    return f"""ribcoil model: {enabled} enabled and {parked} parked pa_cell into their share of the pads, package, network and coil
.include {header}
.include {netlist}
{share_of_board(cells)}
{share_of_decap(netlist, cells)}
.param period={PERIOD_S:.9g}

* supplies through the cells' share of their bond wires and of the decoupling; the bus
* drivers on their own
vvddpa supplypa 0 {{vdd}}
vvdd supplydrv 0 {{vdd}}
xsup vddpa vdd vss supplypa supplydrv supply_package_share
xdecap vdd vddpa vss decap_share
vvddbus vddbus 0 {{vdd}}
vhost vhost 0 {{vdd}}
ven en 0 {{vdd}}

* carrier from the host's 50 ohm through kit inverters and each cell's share of the
* carrier buffer's bus drivers: one fifteenth of their 28 and 14 um, and the clock bus's
* 8.47 fF section of the top level
vhostp hostp 0 pulse(0 {{vdd}} 0 50p 50p {{period/2-50p}} {{period}})
vhostn hostn 0 pulse({{vdd}} 0 0 50p 50p {{period/2-50p}} {{period}})
rhostp hostp hostpr 50
rhostn hostn hostnr 50
{chr(10).join(drivers)}
cbusp busp 0 {8.47 * cells:.6g}f
cbusn busn 0 {8.47 * cells:.6g}f

* clock pin currents, for the load that the cells put on rf_buf
vpinp busp ckp 0
vpinn busn ckn 0

{chr(10).join(array)}

* the cells' share of the supply buses, fifteen times the 0.052 and 0.050 ohm that the
* centre-fed ladders of the top level lose their current in
rrailpa vddpa vddpacell {0.774 / cells:.6g}
rrailss vss vsscell {0.753 / cells:.6g}

* the cells' share of the summing buses and pad straps (0.083 and 0.071 ohm as the
* centre-fed ladders lose current in, 28 fF a cell), of the pads (0.2 pF of metal and
* 0.05 pF of ESD drains) and of their 1.4 kohm bias, then of the board
rroutep outp padp {1.25 / cells:.6g}
rrouten outn padn {1.07 / cells:.6g}
croutep outp vss {28 * cells:.6g}f
crouten outn vss {28 * cells:.6g}f
cpadp padp vss {16.7 * cells:.6g}f
cpadn padn vss {16.7 * cells:.6g}f
rbiasp padp mid {21 / cells:.6g}k
rbiasn padn mid {21 / cells:.6g}k
vmid mid 0 {{vdd/2}}
xpkg padp padn boardp boardn rf_package_share
xnet boardp boardn network_share

* start from the arrays' running average, as the whole-circuit benches do
.ic v(outp)={{vdd/2}} v(outn)={{vdd/2}} v(padp)={{vdd/2}} v(padn)={{vdd/2}}
.ic {starts}

* gear, because trapezoidal integration rings at the cell's inductive load; klu is about a
* sixth faster with several cells and gives the same phasors to 1e-9
.option noinit method=gear{" klu" if cells > 1 else ""}
.tran 1p {stop:.6g} {start:.6g} 2p

.control
run
wrdata {name}.txt i(vvdd) i(vvddpa) i(vpinp) i(vpinn) {nodes}
.endc
.end
"""


def switch_figures(workdir, vdd, enabled=1, parked=0, name="switch"):
    cells = enabled + parked
    time, columns = read_columns(workdir / f"{name}.txt", 4 + 2 * cells)
    idrive, iswitch, pinp, pinn = columns[:4]
    nodes = columns[4:]
    window = SWITCH_KEPT

    def mean(values):
        return float(np.mean(extract.uniform_window(time, values, window)[1]))

    # odd harmonics are differential and even ones common mode, because the two
    # half-bridges switch half a period apart
    def phasors(group):
        return np.array([np.mean([extract.harmonic(time, sp - sn if order % 2 else (sp + sn) / 2,
                                                   order, window)
                                  for sp, sn in group])
                         for order in HARMONICS])

    pairs = [(nodes[2 * index], nodes[2 * index + 1]) for index in range(cells)]
    # a pin draws its charge on one edge and returns it on the other
    charge = 0.5 * (mean(np.abs(pinp)) + mean(np.abs(pinn))) * PERIOD_S / 2 / cells
    result = {
        "phasors": phasors(pairs[:enabled]),
        "drive_cell_mw": -1e3 * vdd * mean(idrive) / cells,
        "switch_supply_cell_mw": -1e3 * vdd * mean(iswitch) / cells,
        "switch_mean_v": float(np.mean([0.5 * (mean(sp) + mean(sn)) for sp, sn in pairs[:enabled]])),
        "clock_pin_ff": 1e15 * charge / vdd,
    }
    if parked:
        result["parked_phasors"] = phasors(pairs[enabled:])
        inside = time >= time[-1] - window * PERIOD_S - 1e-15
        result["parked_lowest_v"] = min(float(np.min(node[inside])) for pair in pairs[enabled:]
                                        for node in pair)
    return result


def buffer_deck(header, netlist, pin_ff):
    stop = BUFFER_PERIODS * PERIOD_S
    start = (BUFFER_PERIODS - BUFFER_KEPT - 0.1) * PERIOD_S
    load_ff = CELLS * pin_ff
    return f"""ribcoil model: rf_buf with the clock pins of fifteen cells
.include {header}
.include {netlist}
.param period={PERIOD_S:.9g}

vvddbuf vddbuf 0 {{vdd}}
vhost vhost 0 {{vdd}}

* host carrier through kit inverters
vhostp hostp 0 pulse(0 {{vdd}} 0 50p 50p {{period/2-50p}} {{period}})
vhostn hostn 0 pulse({{vdd}} 0 0 50p 50p {{period/2-50p}} {{period}})
rhostp hostp hostpr 50
rhostn hostn hostnr 50
xhostp hostpr 0 0 vhost vhost inp sky130_fd_sc_hd__inv_4
xhostn hostnr 0 0 vhost vhost inn sky130_fd_sc_hd__inv_4

xbuf inp inn ckp ckn vddbuf 0 rf_buf

* each pin as the charge it draws on an edge, from the switch bench at this corner, and
* the top level's clock buses, fifteen sections of 8.47 fF
cpinsp ckp 0 {load_ff:.6g}f
cpinsn ckn 0 {load_ff:.6g}f
cbusp ckp 0 127f
cbusn ckn 0 127f

.tran 1p {stop:.6g} {start:.6g} 2p

.control
run
wrdata buffer.txt i(vvddbuf)
.endc
.end
"""


def buffer_figures(workdir, vdd):
    time, (current,) = read_columns(workdir / "buffer.txt", 1)
    _, samples = extract.uniform_window(time, current, BUFFER_KEPT)
    return {"buffer_mw": -1e3 * vdd * float(np.mean(samples))}


def transfer_deck(header, cells, top):
    count = len(HARMONICS)
    highest = HARMONICS[-1] * CARRIER_HZ
    enables = " ".join(["vdd"] * CELLS)
    return f"""ribcoil model: switch nodes to pads and coil, and the common-mode paths
.include {header}
.include {cells}
.include {ROOT / "bench/board.spice"}
.include {top}

* supplies and reference as the whole-circuit benches have them
Vpa supplypa 0 {{vdd}}
Vdrv supplydrv 0 {{vdd}}
XSUP vddpa vdd vss supplypa supplydrv supply_package
Vref vref_host 0 0.6
Rref vref_host vref 1k
Cref vref 0 1p

* every cell enabled, detector in reset; the switch nodes sit at their running average
XIP swp swn outp outn vref vddpa vdd vss
+ {enables}
+ vdd vss logic_cmp vss vss vss vss vss
+ vss done code0 code1 code2 code3 low ribcoil
XPKG outp outn boardp boardn rf_package
XNET boardp boardn network
Vsp swp 0 dc {{vdd/2}} ac 0.5
Vsn swn 0 dc {{vdd/2}} ac 0.5 180

* one unit alone, for the array capacitance
XUNIT unit 0 0 0 0 0 0 0 pa_cell
Vunit unit 0 dc 0 ac 1

.control
op
let static_mw = -(v(supplypa) * i(vpa) + v(supplydrv) * i(vdrv)) * 1e3
print static_mw

* 1 V between the switch nodes, at every harmonic
ac lin {count} {CARRIER_HZ:.6g} {highest:.6g}
let coil = (v(xnet.coila) - v(boardn)) / {COIL_OHM}
let pad = v(outp)
let admittance = (i(vsn) - i(vsp)) / 2
let unit = -i(vunit)
wrdata differential.txt coil pad admittance unit

* 1 V on both switch nodes
alter @vsn[acphase] = 0
alter @vsp[acmag] = 1
alter @vsn[acmag] = 1
ac lin {count} {CARRIER_HZ:.6g} {highest:.6g}
let pad = v(outp)
let admittance = -(i(vsp) + i(vsn))
wrdata common.txt pad admittance

* the pads' bias and the divider's coupling
ac dec 20 100k 1g
let pad = v(outp)
let divider = v(xip.xdet.div)
wrdata coupling.txt pad divider
.endc
.end
"""


def single_pole(frequency, response, near_hz):
    """Time constant and pass-band gain of a first-order high pass, read near its corner."""
    index = int(np.argmin(np.abs(frequency - near_hz)))
    omega = 2 * math.pi * frequency[index]
    value = response[index]
    if value.imag <= 0 or value.real <= 0:
        raise ModelError(f"no high-pass response near {near_hz:.3g} Hz ({value:.4g})")
    tau = value.real / (omega * value.imag)
    gain = abs(value) * math.sqrt(1 + (omega * tau) ** 2) / (omega * tau)
    return tau, gain


def at_harmonics(frequency, name):
    orders = np.rint(frequency / CARRIER_HZ).astype(int)
    if list(orders) != list(HARMONICS) or np.max(np.abs(frequency / CARRIER_HZ - orders)) > 1e-6:
        raise ModelError(f"{name} is not at the carrier's harmonics 1 to {HARMONICS[-1]}")


def transfer_figures(workdir, output):
    static = figures(output, ["static_mw"], "transfer")
    frequency, (coil, pad_d, admittance_d, unit) = read_columns(workdir / "differential.txt", 4)
    at_harmonics(frequency, "differential.txt")
    frequency_c, (pad_c, admittance_c) = read_columns(workdir / "common.txt", 2)
    at_harmonics(frequency_c, "common.txt")
    odd = np.array([order % 2 == 1 for order in HARMONICS])
    frequency_cm, (pad_cm, divider) = read_columns(workdir / "coupling.txt", 2)
    tau_pad, cm_gain = single_pole(frequency_cm, pad_cm, PAD_BIAS_HZ)
    tau_couple, _ = single_pole(frequency_cm, divider / pad_cm, COUPLING_HZ)
    return {
        "coil": coil[0],
        "pad": np.where(odd, pad_d, pad_c),
        "conductance": np.where(odd, admittance_d.real, admittance_c.real),
        "unit_pf": 1e12 * unit[0].imag / (2 * math.pi * frequency[0]),
        "tau_pad_ns": 1e9 * tau_pad,
        "tau_couple_ns": 1e9 * tau_couple,
        "cm_gain": cm_gain,
        "static_mw": static["static_mw"],
    }


def pad_phasors(switch, transfer):
    return switch["phasors"] * transfer["pad"]


def part_code_phasors(part):
    """The array's switch-node phasors at the part code, enabled and parked cells weighted."""
    share = PART_CODE / CELLS
    return share * part["phasors"] + (1 - share) * part["parked_phasors"]


def wave_swing(phasors):
    """mean - min of the full-code pad wave, on the model's own grid."""
    phase = 2 * math.pi * np.arange(WAVE_POINTS) / WAVE_POINTS
    wave = sum((phasor * np.exp(1j * order * phase)).real
               for order, phasor in zip(HARMONICS, phasors))
    return float(np.mean(wave) - np.min(wave))


def wave_terms(phasors):
    omega = 2 * math.pi * CARRIER_HZ
    return " +\n+ ".join(f"{abs(phasor):.6g} * cos({order} * {omega:.9g} * time + {np.angle(phasor):.6g})"
                         for order, phasor in zip(HARMONICS, phasors))


def detector_deck(header, netlist, phasors, other=None):
    """The detector on the model's pad wave, and on a second wave if one is given.

    Each wave's shares are walked until HOLD - REPL changes sign; every run prints a line
    'point WAVE SHARE MV'. The comparator's trip is bisected on the first wave alone, at the
    share where its HOLD - REPL crosses zero.
    """
    waves = [phasors] if other is None else [phasors, other]
    terms = wave_terms(phasors)
    if other is not None:
        terms = f"(1 - v(pick)) * (\n+ {terms}) +\n+ v(pick) * (\n+ {wave_terms(other)})"
    return f"""ribcoil model: detector and comparator on the whole circuit's pad wave
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
.csparam vsupply={{vdd}}

* the pad wave as the model synthesises it, scaled by v(scale); v(pick) 1 takes the second
Vscale scale 0 1
Vpick pick 0 0
Bpad padsource 0 V = {{vdd/2}} + v(scale) * (
+ {terms})
Rpad padsource pad 1
Xpad pad vdd 0 rf_pad

* host reference, 0.600 V at the pin
Vref vrefhost 0 0.6
Rref vrefhost vref 1k
Cref vref 0 1p

* reset for 20 ns, one strobe during it and one 20 ns after release, as in a trial
Vrst rstin 0 PULSE({{vdd}} 0 20n 100p 100p 1u 2u)
Xrst rstin 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Vclk clkin 0 PWL(0 0 10n 0 10.1n {{vdd}} 15n {{vdd}} 15.1n 0 40n 0 40.1n {{vdd}} 50n {{vdd}} 50.1n 0)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

Xdet pad vref rst hold repl vdd 0 det
Vos inn repl 0
Xcmp hold inn clk out vdd 0 cmp
Xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_2

.control
save v(hold) v(repl) v(out)
compose scales values {" ".join(f"{scale:g}" for scale in DETECTOR_SCALES)}
let count = {len(DETECTOR_SCALES)}
let waves = {len(waves)}
let wave = 0
let k = 0
let dir = 0
let walking = 0
let scale = 0
let dmv = 0
let prevd = 0
let prevs = 0
let threshold_scale = 1
let res = vector(4)

* HOLD - REPL before the strobe, from the share 1.0 up while it stays above zero, or down
* while it stays at or below zero. At the first change of sign the last two shares
* bracket the threshold, and the first wave's is interpolated there
while wave < waves
  alter vpick dc = $&wave
  let k = {DETECTOR_START}
  let dir = 0
  let walking = 1
  while walking > 0
    let scale = scales[k]
    alter vscale dc = $&scale
    tran 5p 40n 0 {DETECTOR_STEP}
    let dhr = v(hold) - v(repl)
    meas tran diff avg dhr from=38n to=40n > /dev/null
    let dmv = diff * 1000
    echo point $&wave $&scale $&dmv
    if dir = 0
      if dmv > 0
        let dir = 1
      else
        let dir = -1
      end
    else
      if dir > 0
        if dmv <= 0
          let walking = 0
        end
      else
        if dmv > 0
          let walking = 0
        end
      end
    end
    if walking = 0
      if wave = 0
        let threshold_scale = prevs + (scale - prevs) * prevd / (prevd - dmv)
      end
    end
    let prevd = dmv
    let prevs = scale
    let k = k + dir
    if k < 0
      let walking = 0
    end
    if k > count - 1
      let walking = 0
    end
  end
  let wave = wave + 1
end
alter vscale dc = $&threshold_scale
alter vpick dc = 0

* the vos at which out flips there, bisected over +-20 mV to 0.3 mV, is HOLD - REPL less
* the comparator's offset
let res[0] = -20m
let res[1] = 20m
repeat 7
  let osv = (res[0] + res[1]) / 2
  alter vos dc = $&osv
  tran 5p 50n 0 {DETECTOR_STEP}
  meas tran outbis find v(out) at=49.5n > /dev/null
  let dhr = v(hold) - v(repl)
  meas tran diff avg dhr from=38n to=40n > /dev/null
  let res[3] = diff
  if outbis > vsupply/2
    let res[0] = (res[0] + res[1]) / 2
  else
    let res[1] = (res[0] + res[1]) / 2
  end
end
let res[2] = (res[0] + res[1]) / 2

setplot const
let trip_mv = res[2] * 1000
let hold_repl_mv = res[3] * 1000
print threshold_scale trip_mv hold_repl_mv
.endc
.end
"""


POINT = re.compile(r"^point\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def walked_points(output, waves):
    """(share, HOLD - REPL in mV) of each wave's runs, in share order, from the 'point' lines."""
    points = [[] for _ in range(waves)]
    for wave, share, fall in POINT.findall(output):
        try:
            points[int(wave)].append((float(share), float(fall)))
        except (IndexError, ValueError) as error:
            raise ModelError(f"detector printed an unreadable point ({wave} {share} {fall})") from error
    if not all(points):
        raise ModelError(f"detector printed {[len(wave) for wave in points]} points for its {waves} waves")
    return [sorted(wave) for wave in points]


def threshold_share(points):
    """The bracketing pair and the share where HOLD - REPL, falling with the share, crosses zero."""
    shares = [share for share, _ in points]
    falls = [fall for _, fall in points]
    if any(later > earlier for earlier, later in zip(falls, falls[1:])):
        raise ModelError(f"detector: HOLD - REPL ({', '.join(f'{fall:.3g}' for fall in falls)} mV) "
                         f"does not fall steadily between {shares[0]} and {shares[-1]} of the wave")
    crossings = [index for index in range(len(falls) - 1) if falls[index] > 0 >= falls[index + 1]]
    if not crossings:
        raise ModelError(f"detector: HOLD - REPL ({', '.join(f'{fall:.3g}' for fall in falls)} mV) "
                         f"does not fall through zero between {shares[0]} and {shares[-1]} of the wave")
    low = crossings[0]
    pair = points[low], points[low + 1]
    (low_share, low_fall), (high_share, high_fall) = pair
    return pair, low_share + (high_share - low_share) * low_fall / (low_fall - high_fall)


def detector(header, netlist, workdir, phasors, other=None):
    """Threshold and gain of the detector on the model's pad wave, and the comparator's own offset.

    With a second wave, its threshold as a mean - min is returned too (other_threshold_v).
    """
    output = ngspice(detector_deck(header, netlist, phasors, other), "detector", workdir, shared=True)
    points = walked_points(output, 1 if other is None else 2)
    pair, share = threshold_share(points[0])
    values = figures(output, ["threshold_scale", "trip_mv", "hold_repl_mv"], "detector")
    if abs(values["threshold_scale"] - share) > 1e-5 * share:
        raise ModelError(f"detector: the deck bisected at {values['threshold_scale']:.6g} of the wave, "
                         f"where its points put the threshold at {share:.6g}")
    swing = wave_swing(phasors)
    (low_share, low_fall), (high_share, high_fall) = pair
    gain = 1e-3 * (low_fall - high_fall) / ((high_share - low_share) * swing)
    if abs(values["hold_repl_mv"]) > 2:
        raise ModelError(f"detector: HOLD - REPL is {values['hold_repl_mv']:.3g} mV at the threshold")
    comparator_mv = values["hold_repl_mv"] - values["trip_mv"]
    if abs(values["trip_mv"]) > 19:
        raise ModelError(f"detector: the comparator's trip ({values['trip_mv']:.3g} mV) is at "
                         f"the end of the bisection")
    result = {
        "threshold_v": share * swing,
        "det_gain": gain,
        "cmp_offset_mv": comparator_mv,
        # the chain keeps a trial while HOLD - REPL, falling at det_gain a volt of swing,
        # stays above the comparator's offset
        "offset_v": -1e-3 * comparator_mv / gain,
    }
    if other is not None:
        result["other_threshold_v"] = threshold_share(points[1])[1] * wave_swing(other)
    return result


def pad_swing(time, outp, periods):
    """mean - min of the p pad over the last whole periods, the mean on a uniform grid."""
    _, samples = extract.uniform_window(time, outp, periods)
    inside = time >= time[-1] - periods * PERIOD_S - 1e-15
    return float(np.mean(samples)) - float(np.min(outp[inside]))


def full_code_transistors(header, netlist, workdir, vdd):
    ngspice(project_deck("bench/pa_full.sp", header, netlist), "pa_full", workdir)
    vectors = extract.read_raw(workdir / "pa_full.raw")
    result = extract.full_code_figures(vectors, vdd, AGREE_PERIODS)
    time = extract.vector(vectors, "time").real
    result["pad_swing_v"] = pad_swing(time, extract.vector(vectors, "v(outp)").real, AGREE_PERIODS)
    return result


def part_code_figures(vectors, periods, parked):
    """Coil power, p pad mean - min, supply and the parked cells' lowest switch node at part code.

    extract.full_code_figures cannot serve here, because its edge spread needs every cell to switch.
    """
    time = extract.vector(vectors, "time").real
    first = extract.harmonic(time, extract.coil_current(vectors), 1, periods)
    coil_watts = 0.5 * abs(first) ** 2 * COIL_OHM
    supply = -sum(extract.mean_power(time, extract.vector(vectors, f"v({node})").real,
                                     extract.vector(vectors, f"i({source})").real, periods)
                  for node, source in (("supplypa", "vpa"), ("supplydrv", "vdrv")))
    if supply <= 0:
        raise ModelError(f"supply power {supply} W at part code is not positive")
    nodes = {name: int(match.group(1)) for name in vectors
             for match in [PARKED_NODE.match(name)] if match}
    missing = sorted(set(parked) - set(nodes.values()))
    if missing:
        raise ModelError(f"switch nodes of parked cells {missing} are not in the raw file")
    inside = time >= time[-1] - periods * PERIOD_S - 1e-15
    lowest = min(float(np.min(vectors[name].real[inside])) for name, cell in nodes.items()
                 if cell in parked)
    return {
        "coil_dbm": extract.dbm(coil_watts),
        "pad_swing_v": pad_swing(time, extract.vector(vectors, "v(outp)").real, periods),
        "psupply_mw": supply * 1e3,
        "eff_pct": 100 * coil_watts / supply,
        "parked_lowest_v": lowest,
    }


def part_code_transistors(header, netlist, workdir):
    ngspice(project_deck("bench/part_code.sp", header, netlist), "part_code", workdir)
    vectors = extract.read_raw(workdir / "part_code.raw")
    return part_code_figures(vectors, AGREE_PERIODS, range(AGREE_CODE, CELLS))


# model

def parameter_lines(vdd, switch, transfer, detect, power, part=None):
    lines = [f"vdd 0 {vdd:.9g} 0"]
    for index, phasor in enumerate(switch["phasors"]):
        lines.append(f"switch {index} {phasor.real:.9g} {phasor.imag:.9g}")
    if part:
        lines.append(f"part_count 0 {PART_CODE} 0")
        lines.append(f"part_threshold_v 0 {detect['part_threshold_v']:.9g} 0")
        for name, key in (("enabled", "phasors"), ("parked", "parked_phasors")):
            for index, phasor in enumerate(part[key]):
                lines.append(f"{name} {index} {phasor.real:.9g} {phasor.imag:.9g}")
    for index, value in enumerate(transfer["pad"]):
        lines.append(f"pad {index} {value.real:.9g} {value.imag:.9g}")
    for index, value in enumerate(transfer["conductance"]):
        lines.append(f"input_siemens {index} {value:.9g} 0")
    coil = transfer["coil"]
    lines.append(f"coil 0 {coil.real:.9g} {coil.imag:.9g}")
    scalars = {
        "threshold_v": detect["threshold_v"],
        "offset_v": detect["offset_v"],
        "tau_couple_ns": transfer["tau_couple_ns"],
        "tau_pad_ns": transfer["tau_pad_ns"],
        "cm_gain": transfer["cm_gain"],
        "switch_mean_v": switch["switch_mean_v"],
    }
    if power:
        scalars.update({
            "buffer_mw": power["buffer_mw"],
            "static_mw": transfer["static_mw"],
            "drive_cell_mw": switch["drive_cell_mw"],
            "switch_supply_cell_mw": switch["switch_supply_cell_mw"],
            "array_pf": CELLS * transfer["unit_pf"],
        })
        if part:
            scalars["part_array_mw"] = CELLS * (part["drive_cell_mw"] + part["switch_supply_cell_mw"])
    lines += [f"{name} 0 {value:.9g} 0" for name, value in scalars.items()]
    return "\n".join(lines) + "\n"


def icarus(workdir, parameters, sweep, probe=None):
    (workdir / "loop_parameters.txt").write_text(parameters)
    sources = [ROOT / "rtl/ribcoil_cal.sv", ROOT / "model/ribcoil_loop.sv",
               ROOT / "model/ribcoil_model.sv", ROOT / "model/ribcoil_model_bench.sv"]
    run(["iverilog", "-g2012", "-o", "model.vvp"] + [str(path) for path in sources],
        workdir, "iverilog")
    arguments = ["vvp", "-n", "model.vvp", "+parameters=loop_parameters.txt"]
    if sweep:
        arguments.append("+sweep=sweep.csv")
    if probe is not None:
        arguments.append(f"+probe={probe}")
    output = run(arguments, workdir, "model")
    for line in (workdir / "model.log").read_text().splitlines():
        if re.search(r"\b(error|fatal|warning)\b", line, re.IGNORECASE):
            raise ModelError(f"model: {line.strip()}")
    return output


def model_figures(output, names):
    return figures(output, names, "model")


def corner_benches(header, netlist, workdir, vdd, power, part_code=True):
    ngspice(switch_deck(header, netlist), "switch", workdir, shared=True)
    switch = switch_figures(workdir, vdd)
    part = None
    if part_code:
        ngspice(switch_deck(header, netlist, PART_ENABLED, PART_PARKED, "part", PART_PERIODS),
                "part", workdir, shared=True)
        part = switch_figures(workdir, vdd, PART_ENABLED, PART_PARKED, "part")
    buffer = None
    if power:
        ngspice(buffer_deck(header, netlist, switch["clock_pin_ff"]), "buffer", workdir, shared=True)
        buffer = buffer_figures(workdir, vdd)
    cells = workdir / "transfer_cells.spice"
    cells.write_text(transfer_netlist(netlist))
    top = workdir / "transfer_top.spice"
    top.write_text(transfer_top())
    output = ngspice(transfer_deck(header, cells, top), "transfer", workdir, shared=True)
    transfer = transfer_figures(workdir, output)
    # the detector reads the part-code wave's dips otherwise than those of a scaled full-code
    # wave of the same mean - min, so it sees both
    full_wave = switch["phasors"] * transfer["pad"]
    if part:
        detect = detector(header, netlist, workdir, part_code_phasors(part) * transfer["pad"], full_wave)
        detect["part_threshold_v"] = detect.pop("threshold_v")
        detect["threshold_v"] = detect.pop("other_threshold_v")
    else:
        detect = detector(header, netlist, workdir, full_wave)
    return switch, part, buffer, transfer, detect


def bench_model(header, netlist, workdir, vdd):
    switch, part, buffer, transfer, detect = corner_benches(header, netlist, workdir, vdd, power=True)
    output = icarus(workdir, parameter_lines(vdd, switch, transfer, detect, buffer, part), sweep=True,
                    probe=PART_CODE)
    names = ["min_step_db", "coil_dbm", "pad_swing_v", "psupply_mw", "eff_pct", "cal_code",
             "cal_dbm", "t_done_ns", "probe_coil_dbm", "probe_pad_swing_v", "probe_psupply_mw",
             "charge_sharing_scale"]
    result = model_figures(output, names)
    result[f"coil_dbm_{PART_CODE}"] = result.pop("probe_coil_dbm")
    result[f"pad_swing_{PART_CODE}_v"] = result.pop("probe_pad_swing_v")
    result[f"psupply_{PART_CODE}_mw"] = result.pop("probe_psupply_mw")
    result.update({
        "sw_fund_v": abs(switch["phasors"][0]),
        "parked_fund_v": abs(part["parked_phasors"][0]),
        "parked_lowest_v": part["parked_lowest_v"],
        "threshold_v": detect["threshold_v"],
        f"threshold_{PART_CODE}_v": detect["part_threshold_v"],
        "det_gain": detect["det_gain"],
        "cmp_offset_mv": detect["cmp_offset_mv"],
        "tau_pad_ns": transfer["tau_pad_ns"],
        "tau_couple_ns": transfer["tau_couple_ns"],
    })
    return result


def model_at_agree_code(header, netlist, workdir, vdd):
    """The block benches, and the model's figures at full code and at AGREE_CODE."""
    switch, part, buffer, transfer, detect = corner_benches(header, netlist, workdir, vdd, power=True)
    output = icarus(workdir, parameter_lines(vdd, switch, transfer, detect, buffer, part), sweep=False,
                    probe=AGREE_CODE)
    return part, model_figures(output, ["coil_dbm", "pad_swing_v", "psupply_mw", "eff_pct", "probe_coil_dbm",
                                        "probe_pad_swing_v", "probe_psupply_mw", "probe_eff_pct"])


# the full-code and the code-12 comparison are two benches, since each runs a transient of
# the whole circuit, and as one command they outran a bench's time on a loaded machine

def bench_agree(header, netlist, workdir, vdd):
    _, model = model_at_agree_code(header, netlist, workdir, vdd)
    transistors = full_code_transistors(header, netlist, workdir, vdd)
    return {
        "agree_db": abs(model["coil_dbm"] - transistors["coil_dbm"]),
        "coil_dbm_transistors": transistors["coil_dbm"],
        "coil_dbm_model": model["coil_dbm"],
        "pad_agree_pct": 100 * abs(model["pad_swing_v"] / transistors["pad_swing_v"] - 1),
        "pad_swing_transistors_v": transistors["pad_swing_v"],
        "pad_swing_model_v": model["pad_swing_v"],
        "psupply_transistors_mw": transistors["psupply_mw"],
        "psupply_model_mw": model["psupply_mw"],
        "eff_transistors_pct": transistors["eff_pct"],
        "eff_model_pct": model["eff_pct"],
    }


def bench_part(header, netlist, workdir, vdd):
    part, model = model_at_agree_code(header, netlist, workdir, vdd)
    part_transistors = part_code_transistors(header, netlist, workdir)
    code = AGREE_CODE
    return {
        "part_agree_db": abs(model["probe_coil_dbm"] - part_transistors["coil_dbm"]),
        f"coil_dbm_{code}_transistors": part_transistors["coil_dbm"],
        f"coil_dbm_{code}_model": model["probe_coil_dbm"],
        "part_pad_agree_pct": 100 * abs(model["probe_pad_swing_v"] / part_transistors["pad_swing_v"] - 1),
        f"pad_swing_{code}_transistors_v": part_transistors["pad_swing_v"],
        f"pad_swing_{code}_model_v": model["probe_pad_swing_v"],
        f"psupply_{code}_transistors_mw": part_transistors["psupply_mw"],
        f"psupply_{code}_model_mw": model["probe_psupply_mw"],
        f"eff_{code}_transistors_pct": part_transistors["eff_pct"],
        f"eff_{code}_model_pct": model["probe_eff_pct"],
        f"parked_lowest_{code}_transistors_v": part_transistors["parked_lowest_v"],
        "parked_lowest_model_v": part["parked_lowest_v"],
    }


def bench_spread(header, netlist, workdir, vdd):
    switch, part, _, transfer, detect = corner_benches(header, netlist, workdir, vdd, power=False)
    output = icarus(workdir, parameter_lines(vdd, switch, transfer, detect, None, part), sweep=False)
    result = model_figures(output, ["cal_code", "cal_dbm"])
    result["threshold_v"] = detect["threshold_v"]
    result[f"threshold_{PART_CODE}_v"] = detect["part_threshold_v"]
    result["cmp_offset_mv"] = detect["cmp_offset_mv"]
    return result


BENCHES = {"model": bench_model, "agree": bench_agree, "part": bench_part, "spread": bench_spread}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribcoil.model")
    parser.add_argument("--bench", choices=sorted(BENCHES), required=True)
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        result = BENCHES[args.bench](header, netlist, workdir, vdd)
    except (ModelError, extract.RawError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
