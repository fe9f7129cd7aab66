import math

import numpy as np
import pytest

from ribcoil import extract, model

CELL = """* pa_cell
.subckt pa_cell CKP CKN EN OUTP OUTN VDD VDDPA VSS
XM1 VDDPA pgatep sp VDDPA sky130_fd_pr__pfet_01v8 w=4.5 l=0.15
X12 sp OUTP sky130_fd_pr__cap_mim_m3_1 l=18.8
+ w=18.8
X13 sn OUTN sky130_fd_pr__cap_mim_m3_1 l=18.8 w=18.8
C1 OUTP VSS 26.6f
C2 OUTN pgaten 0.38f
C3 sp VDDPA 37.6f
.ends pa_cell
.subckt det PAD VREF RST HOLD REPL VDD VSS
.ends det
"""


def test_subcircuits_join_continuations():
    bodies, outside = model.subcircuits(CELL)
    assert sorted(bodies) == ["det", "pa_cell"]
    assert "w=18.8" in bodies["pa_cell"][2]
    assert outside == ["* pa_cell"]


def test_passive_cell_keeps_units_and_output_wiring():
    bodies, _ = model.subcircuits(CELL)
    lines = model.passive_cell(bodies["pa_cell"])
    assert lines[0].startswith(".subckt pa_cell")
    assert "X12 CKP OUTP sky130_fd_pr__cap_mim_m3_1 l=18.8 w=18.8" in lines
    assert "X13 CKN OUTN sky130_fd_pr__cap_mim_m3_1 l=18.8 w=18.8" in lines
    assert "C1 OUTP VSS 26.6f" in lines
    assert not any(line.startswith(("XM1", "C2", "C3")) for line in lines)


def test_passive_cell_needs_units():
    bodies, _ = model.subcircuits(CELL.replace("cap_mim_m3_1", "res_generic_po"))
    with pytest.raises(model.ModelError):
        model.passive_cell(bodies["pa_cell"])


def test_transfer_top_shorts_the_clock_buses():
    top = model.transfer_top()
    names = [line.split()[0].lower() for line in top.splitlines() if line.strip()]
    assert not [name for name in names if name.startswith(("rck", "cck"))]
    assert "vckp0" in names and "vckn13" in names
    assert "rsump0" in names and "csump0" in names


def test_share_of_board_scales_impedance():
    share = model.share_of_board()
    assert ".subckt network_share BOARDP BOARDN" in share
    values = {line.split()[0]: float(line.split()[3]) for line in share.splitlines()
              if line.split()[0] in ("C1", "L2", "R4")}
    assert values["L2"] == pytest.approx(9.3e-9 * model.CELLS)
    assert values["R4"] == pytest.approx(1.8 * model.CELLS)
    assert "X1 PADP BOARDP bondwire_share" in share


def test_spice_numbers():
    assert model.spice_number("17.26p") == pytest.approx(17.26e-12)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("18.6m") == pytest.approx(18.6e-3)
    with pytest.raises(model.ModelError):
        model.spice_number("1x")


def test_single_pole_reads_a_high_pass():
    tau, gain = 60e-9, 0.95
    frequency = np.logspace(5, 9, 81)
    s = 2j * np.pi * frequency
    response = gain * s * tau / (1 + s * tau)
    found_tau, found_gain = model.single_pole(frequency, response, 2.5e6)
    assert found_tau == pytest.approx(tau, rel=1e-9)
    assert found_gain == pytest.approx(gain, rel=1e-9)


def test_wave_swing_of_a_square_wave():
    # odd harmonics of a square wave of 1 V amplitude, up to the fifteenth
    phasors = [-4j / (math.pi * order) if order % 2 else 0.0 for order in model.HARMONICS]
    swing = model.wave_swing(np.array(phasors, dtype=complex))
    # the fifteenth harmonic leaves the Gibbs overshoot near 18% of the amplitude
    assert 1.0 < swing < 1.2
    assert model.wave_swing(np.array([0.5] + [0.0] * 14, dtype=complex)) == pytest.approx(0.5, rel=1e-5)


def test_read_columns_splits_complex_vectors(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e9 1 2 1e9 3 4\n2e9 5 6 2e9 7 8\n")
    scale, (first, second) = model.read_columns(path, 2)
    assert list(scale) == [1e9, 2e9]
    assert list(first) == [1 + 2j, 5 + 6j]
    assert list(second) == [3 + 4j, 7 + 8j]


DECAP = """.subckt decap VDD VDDPA VSS
XC1 VDDPA VSS sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XR1 damppa VSS sky130_fd_pr__res_generic_po w=40 l=1
.ends decap
"""


def test_share_of_board_for_several_cells():
    share = model.share_of_board(5)
    values = {line.split()[0]: float(line.split()[3]) for line in share.splitlines()
              if line.split()[0] in ("C1", "L2", "R4")}
    assert values["L2"] == pytest.approx(9.3e-9 * 3)
    assert values["R4"] == pytest.approx(1.8 * 3)
    assert values["C1"] == pytest.approx(17.26e-12 / 3)


def test_share_of_decap_for_several_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DECAP)
    one = model.share_of_decap(netlist)
    five = model.share_of_decap(netlist, 5)
    assert "w=13.3333 l=200" in one and "w=2.66667 l=1" in one
    assert "w=66.6667 l=200" in five and "w=13.3333 l=1" in five
    netlist.write_text(DECAP.replace("w=40 l=1", "l=1"))
    with pytest.raises(model.ModelError):
        model.share_of_decap(netlist, 5)


def test_switch_deck_parks_cells_and_shares_the_board(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DECAP)
    deck = model.switch_deck("header.spice", netlist, 4, 1, "part")
    lines = deck.splitlines()
    cells = [line.split() for line in lines if line.startswith("xcell")]
    assert [tokens[3] for tokens in cells] == ["en", "en", "en", "en", "0"]
    assert "rrailpa vddpa vddpacell 0.1548" in lines
    assert "rbiasp padp mid 4.2k" in lines
    assert "cpadp padp vss 83.5f" in lines
    assert sum(line.startswith("xdrvp") for line in lines) == 5
    assert "v(xcell3.sn)={vdd/2} v(xcell4.sp)=0 v(xcell4.sn)=0" in deck
    assert "wrdata part.txt i(vvdd) i(vvddpa) i(vpinp) i(vpinn) v(xcell0.sp)" in deck
    with pytest.raises(model.ModelError):
        model.switch_deck("header.spice", netlist, 0, 2)


def write_switch_table(path, cells, enabled_volts, parked_volts, periods=12, points=400):
    time = np.arange(periods * points + 1) / (points * model.CARRIER_HZ)
    phase = 2 * np.pi * model.CARRIER_HZ * time
    columns = [-0.01 * np.ones_like(time), -0.02 * np.ones_like(time),
               np.cos(phase), np.sin(phase)]
    for index in range(cells):
        amplitude = enabled_volts[index] if index < len(enabled_volts) else parked_volts
        # differential fundamental of the given amplitude, and a common-mode second harmonic
        columns += [0.9 + amplitude / 2 * np.cos(phase) + 0.1 * np.cos(2 * phase),
                    0.9 - amplitude / 2 * np.cos(phase) + 0.1 * np.cos(2 * phase)]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table)


def test_switch_figures_split_enabled_and_parked(tmp_path):
    write_switch_table(tmp_path / "part.txt", 5, [2.0, 2.0, 2.2, 1.8], 0.4)
    figures = model.switch_figures(tmp_path, 1.8, 4, 1, "part")
    assert figures["phasors"][0] == pytest.approx(2.0, abs=1e-6)
    assert figures["parked_phasors"][0] == pytest.approx(0.4, abs=1e-6)
    assert figures["phasors"][1] == pytest.approx(0.1, abs=1e-6)
    assert figures["drive_cell_mw"] == pytest.approx(1.8 * 10 / 5)
    # 0.9 + 0.2 cos x + 0.1 cos 2x is lowest at cos x = -1/2
    assert figures["parked_lowest_v"] == pytest.approx(0.75, abs=1e-3)
    # the enabled cells' phasors follow the average, not the first cell
    write_switch_table(tmp_path / "part.txt", 5, [1.0, 2.0, 2.0, 2.0], 0.4)
    assert model.switch_figures(tmp_path, 1.8, 4, 1, "part")["phasors"][0] == pytest.approx(1.75, abs=1e-6)


def test_switch_figures_need_every_column(tmp_path):
    write_switch_table(tmp_path / "part.txt", 4, [2.0, 2.0, 2.0, 2.0], 0.4)
    with pytest.raises(model.ModelError):
        model.switch_figures(tmp_path, 1.8, 4, 1, "part")
    with pytest.raises(model.ModelError):
        model.switch_figures(tmp_path, 1.8, 4, 1, "missing")


def test_part_code_phasors_weight_the_cells():
    part = {"phasors": np.array([2.0, 0.5j]), "parked_phasors": np.array([-0.5, 0.5j])}
    wave = model.part_code_phasors(part)
    assert model.PART_CODE == 12
    assert wave[0] == pytest.approx(0.8 * 2.0 - 0.2 * 0.5)
    assert wave[1] == pytest.approx(0.5j)


def part_code_vectors(parked_low=-0.4, coil_amps=0.1):
    time = np.arange(48 * 200 + 1) / (200 * model.CARRIER_HZ)
    phase = 2 * np.pi * model.CARRIER_HZ * time
    vectors = {
        "time": time,
        "v(xnet.coila)": coil_amps * model.COIL_OHM * np.cos(phase),
        "v(boardn)": np.zeros_like(time),
        # mean 0.9, lowest 0.9 - 0.5 - 0.05 where both cosines meet their trough
        "v(outp)": 0.9 + 0.5 * np.cos(phase) + 0.05 * np.cos(3 * phase),
        "v(supplypa)": 1.8 * np.ones_like(time),
        "v(supplydrv)": 1.8 * np.ones_like(time),
        "i(vpa)": -0.05 * np.ones_like(time),
        "i(vdrv)": -0.03 * np.ones_like(time),
        "v(xip.xcell0.sp)": -0.9 * np.ones_like(time),
    }
    for cell in (12, 13, 14):
        for side in "pn":
            vectors[f"v(xip.xcell{cell}.s{side})"] = np.where(np.cos(phase) > 0.99, parked_low, 0.0)
    vectors["v(xip.xcell13.sn)"] = np.where(np.cos(phase) > 0.99, parked_low - 0.1, 0.0)
    return vectors


def test_part_code_figures_known_answers():
    figures = model.part_code_figures(part_code_vectors(), 40, range(12, 15))
    assert figures["coil_dbm"] == pytest.approx(10 * math.log10(0.5 * 0.01 * 1.8 / 1e-3), abs=1e-3)
    assert figures["pad_swing_v"] == pytest.approx(0.55, abs=1e-3)
    assert figures["psupply_mw"] == pytest.approx(1.8 * 80, rel=1e-6)
    assert figures["eff_pct"] == pytest.approx(100 * 9e-3 / 0.144, rel=1e-4)
    # the lowest of the parked cells, not the enabled cell 0
    assert figures["parked_lowest_v"] == pytest.approx(-0.5)


def test_part_code_figures_fail_on_missing_vectors():
    vectors = part_code_vectors()
    del vectors["v(xip.xcell14.sp)"], vectors["v(xip.xcell14.sn)"]
    with pytest.raises(model.ModelError):
        model.part_code_figures(vectors, 40, range(12, 15))
    vectors = part_code_vectors()
    del vectors["v(outp)"]
    with pytest.raises(extract.RawError):
        model.part_code_figures(vectors, 40, range(12, 15))
    with pytest.raises(extract.RawError):
        model.part_code_figures(part_code_vectors(), 60, range(12, 15))


def loop_figures(tmp_path, part_lines, probe):
    lines = ["vdd 0 1.8 0", "switch 0 2 0", "switch 2 0 0.6", "pad 0 0.5 0", "pad 2 0.5 0",
             "coil 0 0.1 0", "threshold_v 0 0.75 0"] + part_lines
    output = model.icarus(tmp_path, "\n".join(lines) + "\n", sweep=False, probe=probe)
    return model.model_figures(output, ["min_step_db", "coil_dbm", "pad_swing_v", "probe_coil_dbm",
                                        "probe_pad_swing_v"])


def part_lines(enabled, parked):
    lines = ["part_count 0 12 0"]
    for name, phasors in (("enabled", enabled), ("parked", parked)):
        lines += [f"{name} {index} {value.real:.12g} {value.imag:.12g}"
                  for index, value in enumerate(phasors)]
    return lines


def test_loop_without_part_code_is_linear(tmp_path):
    figures = loop_figures(tmp_path, [], 12)
    assert figures["min_step_db"] == pytest.approx(20 * math.log10(15 / 14), abs=1e-5)
    assert figures["probe_coil_dbm"] - figures["coil_dbm"] == pytest.approx(20 * math.log10(0.8), abs=1e-5)
    assert figures["probe_pad_swing_v"] == pytest.approx(0.8 * figures["pad_swing_v"], rel=1e-5)


def test_loop_part_code_enabled_term(tmp_path):
    # enabled cells 5% above full code at code 12, parked ones still: the departure grows
    # as 15 - n, so code 9 stands 10% above
    enabled = [2.1, 0, 0.63j]
    at_12 = loop_figures(tmp_path, part_lines(enabled, [0, 0, 0]), 12)
    assert at_12["probe_coil_dbm"] - at_12["coil_dbm"] == pytest.approx(20 * math.log10(0.8 * 1.05), abs=1e-4)
    assert at_12["probe_pad_swing_v"] == pytest.approx(0.8 * 1.05 * at_12["pad_swing_v"], rel=1e-4)
    at_9 = loop_figures(tmp_path, part_lines(enabled, [0, 0, 0]), 9)
    assert at_9["probe_coil_dbm"] - at_9["coil_dbm"] == pytest.approx(20 * math.log10(0.6 * 1.1), abs=1e-4)


def test_loop_part_code_parked_term(tmp_path):
    # parked cells at half the full-code wave at code 12 follow the count, so at code 6 they
    # carry a quarter
    parked = [1.0, 0, 0.3j]
    at_12 = loop_figures(tmp_path, part_lines([2, 0, 0.6j], parked), 12)
    assert at_12["probe_coil_dbm"] - at_12["coil_dbm"] == pytest.approx(20 * math.log10(0.9), abs=1e-4)
    at_6 = loop_figures(tmp_path, part_lines([2, 0, 0.6j], parked), 6)
    assert at_6["probe_coil_dbm"] - at_6["coil_dbm"] == pytest.approx(20 * math.log10(0.55), abs=1e-4)
    assert at_6["min_step_db"] < 20 * math.log10(15 / 14) - 0.01


def test_loop_part_code_ignores_a_delay(tmp_path):
    # the part-code wave is the full-code wave 0.5 rad of carrier later, which changes neither
    # power nor mean - min
    enabled = np.array([2, 0, 0.6j]) * np.exp(-0.5j * np.arange(1, 4))
    figures = loop_figures(tmp_path, part_lines(enabled, [0, 0, 0]), 12)
    assert figures["probe_coil_dbm"] - figures["coil_dbm"] == pytest.approx(20 * math.log10(0.8), abs=1e-5)
    assert figures["probe_pad_swing_v"] == pytest.approx(0.8 * figures["pad_swing_v"], rel=1e-5)


def test_loop_part_code_swing_term(tmp_path):
    # without its third harmonic the part-code wave has another mean - min and the same
    # fundamental; the swing's departure from n/15 doubles from code 12 to code 9
    pad = np.array([0.5, 0, 0.5])
    rise = model.wave_swing(0.8 * np.array([2, 0, 0]) * pad) / (0.8 * model.wave_swing(np.array([2, 0, 0.6j]) * pad)) - 1
    assert abs(rise) > 0.05
    for code, along in ((12, 1), (9, 2)):
        figures = loop_figures(tmp_path, part_lines([2, 0, 0], [0, 0, 0]), code)
        share = code / 15
        assert figures["probe_pad_swing_v"] == pytest.approx(share * figures["pad_swing_v"] * (1 + along * rise), rel=1e-4)
        assert figures["probe_coil_dbm"] - figures["coil_dbm"] == pytest.approx(20 * math.log10(share), abs=1e-5)


def test_loop_rejects_a_part_count_of_full_code(tmp_path):
    lines = part_lines([2, 0, 0.6j], [0, 0, 0])
    lines[0] = "part_count 0 15 0"
    with pytest.raises(model.ModelError):
        loop_figures(tmp_path, lines, 12)


def test_loop_threshold_moves_with_the_part_code(tmp_path):
    # full-code swing W, n/15 W at every code; the threshold falls from 12.6/15 W on the
    # full-code wave by 0.1 W at code 12 and by 0.1 (15 - n)/3 W below it, so code 11 is
    # refused and code 10 kept
    full = model.wave_swing(np.array([2, 0, 0.6j]) * np.array([0.5, 0, 0.5]))
    threshold = 12.6 / 15 * full
    lines = [line for line in part_lines([2, 0, 0.6j], [0, 0, 0])] + ["switch_mean_v 0 0 0"]

    def code(part_threshold):
        text = "\n".join(["vdd 0 1.8 0", "switch 0 2 0", "switch 2 0 0.6", "pad 0 0.5 0", "pad 2 0.5 0",
                          "coil 0 0.1 0", f"threshold_v 0 {threshold:.9g} 0",
                          f"part_threshold_v 0 {part_threshold:.9g} 0"] + lines) + "\n"
        return model.model_figures(model.icarus(tmp_path, text, sweep=False), ["cal_code"])["cal_code"]

    assert code(threshold) == 12
    assert code(threshold - 0.1 * full) == 10


def test_detector_deck_walks_both_waves():
    deck = model.detector_deck("header.spice", "cells.spice", np.array([1.0, 0.1j]), np.array([0.9, 0.2j]))
    assert "compose scales values 0.2 0.4 0.6 0.8 1 1.2 1.4 1.6 1.8 2\n" in deck
    assert "let waves = 2\n" in deck and f"let k = {model.DETECTOR_START}\n" in deck
    assert model.DETECTOR_SCALES[model.DETECTOR_START] == 1.0
    assert "(1 - v(pick)) * (" in deck and "v(pick) * (" in deck
    assert deck.index("alter vpick dc = 0") < deck.index("repeat 7")
    single = model.detector_deck("header.spice", "cells.spice", np.array([1.0, 0.1j]))
    assert "v(pick) *" not in single and "let waves = 1\n" in single


def test_threshold_share_between_bracketing_points():
    pair, share = model.threshold_share([(0.8, 50.0), (1.0, -50.0)])
    assert pair == ((0.8, 50.0), (1.0, -50.0))
    assert share == pytest.approx(0.9)
    with pytest.raises(model.ModelError):
        model.threshold_share([(0.8, 50.0), (1.0, 60.0), (1.2, -100.0)])
    with pytest.raises(model.ModelError):
        model.threshold_share([(1.6, 60.0), (1.8, 40.0), (2.0, 20.0)])


def test_walked_points_reads_both_waves_in_share_order():
    listing = "point 0 1 33.6\npoint 0 1.2 -11.3\npoint 1 1 -30.7\npoint 1 0.8 28.4\n"
    points = model.walked_points(listing, 2)
    assert points[0] == [(1.0, 33.6), (1.2, -11.3)]
    assert points[1] == [(0.8, 28.4), (1.0, -30.7)]
    with pytest.raises(model.ModelError):
        model.walked_points(listing, 3)


def test_loop_charge_sharing_follows_the_part_code_bench(tmp_path):
    # the bench's array supply at code 12 sets the loss there; the textbook loss
    # 2 s (1 - s) C V^2 f is 12.5 mW at code 12 with these figures and scales as s (1 - s)
    base = ["vdd 0 1.8 0", "switch 0 2 0", "pad 0 0.5 0", "coil 0 0.1 0", "threshold_v 0 0.75 0",
            "drive_cell_mw 0 2 0", "switch_supply_cell_mw 0 1 0",
            f"array_pf 0 {12.5 / (0.32 * 1.8 ** 2 * 0.99):.9g} 0"] + part_lines([2, 0, 0], [0, 0, 0])
    names = ["psupply_mw", "probe_psupply_mw", "charge_sharing_scale"]

    def run(extra, probe):
        output = model.icarus(tmp_path, "\n".join(base + extra) + "\n", sweep=False, probe=probe)
        return model.model_figures(output, names)

    textbook = run([], 12)
    assert textbook["charge_sharing_scale"] == pytest.approx(1)
    assert textbook["probe_psupply_mw"] - 12 * 3 == pytest.approx(12.5, rel=1e-4)
    measured = run([f"part_array_mw 0 {12 * 3 + 10:.9g} 0"], 12)
    assert measured["charge_sharing_scale"] == pytest.approx(0.8, rel=1e-4)
    assert measured["probe_psupply_mw"] == pytest.approx(12 * 3 + 10, rel=1e-4)
    assert measured["psupply_mw"] == pytest.approx(textbook["psupply_mw"], rel=1e-6)
    at_6 = run([f"part_array_mw 0 {12 * 3 + 10:.9g} 0"], 6)
    assert at_6["probe_psupply_mw"] - 6 * 3 == pytest.approx(0.8 * 12.5 * (0.4 * 0.6) / (0.8 * 0.2), rel=1e-4)


def test_deck_key_reads_included_files_without_their_comments(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench model\nR1 a b 1k\n")
    deck = f".include {tmp_path / 'cells.spice'}\n.tran 1p 1n\n"
    key = model.deck_key(deck, "switch", tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench model_agree\n\nR1 a b 1k\n")
    assert model.deck_key(deck, "switch", tmp_path) == key
    assert model.deck_key(deck, "part", tmp_path) != key
    (tmp_path / "cells.spice").write_text("* The cells of bench model\nR1 a b 2k\n")
    assert model.deck_key(deck, "switch", tmp_path) != key


def test_shared_run_simulates_a_deck_once(tmp_path, monkeypatch):
    calls = []

    def fake_run(command, workdir, log_name):
        calls.append(workdir)
        (workdir / f"{log_name}.txt").write_text("columns")
        (workdir / f"{log_name}.log").write_text("No. of Data Rows : 3\n")
        return "static_mw = 1\n"

    monkeypatch.setattr(model, "run", fake_run)
    monkeypatch.setattr(model, "CACHE", tmp_path / "cache")
    outputs = []
    for bench in ("model", "model_agree"):
        workdir = tmp_path / bench
        workdir.mkdir()
        outputs.append(model.ngspice(".tran 1p 1n\n.end\n", "buffer", workdir, shared=True))
    assert calls == [tmp_path / "model"]
    assert outputs == ["static_mw = 1\n"] * 2
    assert (tmp_path / "model_agree" / "buffer.txt").read_text() == "columns"
    assert "taken from" in (tmp_path / "model_agree" / "buffer.log").read_text()
    assert not (tmp_path / "model_agree" / "run.stdout").exists()
