import math

import numpy as np
import pytest

from ribcoil import extract
from tests.rawfile import write_raw

F0 = extract.CARRIER_HZ
FIRST_A = 0.245
THIRD_A = 0.0098


def full_code_wave(first=FIRST_A, third=THIRD_A, supply_sign=-1.0, delays=None):
    # uneven steps, as ngspice takes them
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 8e-12, 12000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 45 / F0]
    phase = 2 * np.pi * F0 * time
    coil = first * np.sin(phase + 0.3) + third * np.sin(3 * phase - 1.1)
    vdd = 1.8
    wave = {
        "time": time,
        "v(boardn)": 0.9 + 0.0 * time,
        "v(xnet.coila)": 0.9 + coil * extract.COIL_OHM,
        "v(xnet.tanka)": 14.7 * np.sin(phase),
        "v(xnet.tankesr)": 0.0 * time,
        "v(supplypa)": vdd + 0.0 * time,
        "v(supplydrv)": vdd + 0.0 * time,
        "i(vpa)": supply_sign * (0.05 + 0.02 * np.sin(2 * phase)),
        "i(vdrv)": supply_sign * (0.02 + 0.01 * np.sin(phase)),
        "v(outp)": 0.9 + 1.1 * np.sin(phase),
        "v(xip.xcell1.xm1.msky#dbody)": 5.0 + 0.0 * time,
    }
    wave.update(switch_waves(time, delays or {}))
    return wave


def switch_waves(time, delays):
    """Switch nodes of the fifteen cells, each delayed by delays[(cell, side)] seconds."""
    waves = {}
    for cell in range(extract.CELLS):
        for side, sign in (("p", 1.0), ("n", -1.0)):
            shift = delays.get((cell, side), 0.0)
            waves[f"v(xip.xcell{cell}.s{side})"] = 0.9 - 0.95 * np.tanh(
                sign * 20 * np.sin(2 * np.pi * F0 * (time - shift)))
    return waves


def test_known_fundamental_and_third(tmp_path):
    path = tmp_path / "wave.raw"
    write_raw(path, full_code_wave())
    figures = extract.full_code_figures(extract.read_raw(path), 1.8, 40)

    watts = 0.5 * FIRST_A ** 2 * extract.COIL_OHM
    assert figures["coil_dbm"] == pytest.approx(10 * math.log10(watts / 1e-3), abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(THIRD_A / FIRST_A), abs=0.05)
    assert figures["psupply_mw"] == pytest.approx(1.8 * 0.07 * 1e3, rel=1e-3)
    assert figures["eff_pct"] == pytest.approx(100 * watts / (1.8 * 0.07), rel=1e-3)
    assert figures["vtank_v"] == pytest.approx(14.7, rel=1e-3)
    assert figures["vmin_v"] == pytest.approx(-0.2, abs=1e-3)
    assert figures["vover_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["edge_spread_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_spread_from_first_cell_to_last(tmp_path, order):
    delays = {(cell, "p"): order * cell * 1e-12 for cell in range(extract.CELLS)}
    write_raw(tmp_path / "spread.raw", full_code_wave(delays=delays))
    figures = extract.full_code_figures(extract.read_raw(tmp_path / "spread.raw"), 1.8, 40)
    assert figures["edge_spread_ps"] == pytest.approx(14.0, abs=0.1)


def test_edge_spread_takes_the_worst_side(tmp_path):
    delays = {(3, "p"): 2e-12, (7, "n"): -6e-12, (9, "n"): 4e-12}
    write_raw(tmp_path / "spread.raw", full_code_wave(delays=delays))
    figures = extract.full_code_figures(extract.read_raw(tmp_path / "spread.raw"), 1.8, 40)
    assert figures["edge_spread_ps"] == pytest.approx(10.0, abs=0.1)


def test_missing_switch_node_fails(tmp_path):
    wave = full_code_wave()
    del wave["v(xip.xcell14.sn)"]
    write_raw(tmp_path / "missing.raw", wave)
    with pytest.raises(extract.RawError, match="cells \\[14\\]"):
        extract.full_code_figures(extract.read_raw(tmp_path / "missing.raw"), 1.8, 40)


def test_double_amplitude_reads_six_db_more(tmp_path):
    path = tmp_path / "double.raw"
    write_raw(path, full_code_wave(first=2 * FIRST_A, third=2 * THIRD_A))
    figures = extract.full_code_figures(extract.read_raw(path), 1.8, 40)
    watts = 0.5 * FIRST_A ** 2 * extract.COIL_OHM
    assert figures["coil_dbm"] - 10 * math.log10(watts / 1e-3) == pytest.approx(6.02, abs=0.02)
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(THIRD_A / FIRST_A), abs=0.05)


def test_supply_current_of_wrong_sign_fails(tmp_path):
    path = tmp_path / "sign.raw"
    write_raw(path, full_code_wave(supply_sign=1.0))
    with pytest.raises(extract.RawError):
        extract.full_code_figures(extract.read_raw(path), 1.8, 40)


def test_ascii_and_binary_agree(tmp_path):
    wave = full_code_wave()
    write_raw(tmp_path / "b.raw", wave)
    write_raw(tmp_path / "a.raw", wave, binary=False)
    binary = extract.full_code_figures(extract.read_raw(tmp_path / "b.raw"), 1.8, 40)
    text = extract.full_code_figures(extract.read_raw(tmp_path / "a.raw"), 1.8, 40)
    assert text["coil_dbm"] == pytest.approx(binary["coil_dbm"], abs=1e-6)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    path = tmp_path / "cut.raw"
    write_raw(path, full_code_wave(), binary=binary)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 5000])
    with pytest.raises(extract.RawError, match="truncated"):
        extract.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    write_raw(path, full_code_wave(), binary=False)
    text = path.read_text().splitlines()
    text[40] = "\t1.0e-3x"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(extract.RawError):
        extract.read_raw(path)


def test_header_without_counts_fails(tmp_path):
    path = tmp_path / "header.raw"
    path.write_text("Title: x\nFlags: real\nVariables:\n")
    with pytest.raises(extract.RawError):
        extract.read_raw(path)


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(extract.RawError):
        extract.read_raw(tmp_path / "absent.raw")
    wave = full_code_wave()
    del wave["i(vdrv)"]
    write_raw(tmp_path / "short.raw", wave)
    with pytest.raises(extract.RawError, match="i\\(vdrv\\)"):
        extract.full_code_figures(extract.read_raw(tmp_path / "short.raw"), 1.8, 40)


def test_window_longer_than_record_fails(tmp_path):
    write_raw(tmp_path / "w.raw", full_code_wave())
    with pytest.raises(extract.RawError):
        extract.full_code_figures(extract.read_raw(tmp_path / "w.raw"), 1.8, 400)


@pytest.mark.parametrize("order", [["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]])
def test_worst_corner_in_both_orders(order):
    efficiency = {"tt": 41.0, "ss_hot": 36.5, "ff_cold": 39.2}
    overshoot = {"tt": 0.21, "ss_hot": 0.12, "ff_cold": 0.33}
    assert extract.worst_corner({k: efficiency[k] for k in order}, "min") == ("ss_hot", 36.5)
    assert extract.worst_corner({k: overshoot[k] for k in order}, "max") == ("ff_cold", 0.33)


def test_worst_corner_rejects_empty_and_unknown_sense():
    with pytest.raises(ValueError):
        extract.worst_corner({}, "min")
    with pytest.raises(ValueError):
        extract.worst_corner({"tt": 1.0}, "low")


FULL_SCALE_A = 0.245
LEAK_A = 1e-3
CHANGE_S = [30e-9, 100e-9, 170e-9, 240e-9]
APPLY_S = 310e-9
EDGE_S = 100e-12
RINGING_HZ = (44e6, 0.0, 44e6, 0.0)


def coil_amplitude(code):
    return LEAK_A + FULL_SCALE_A * code / 15


def logic_wave(time, edges, start=0.0):
    """Levels of 0 and 1.8 V changing with 100 ps ramps at the given (time, level) edges."""
    wave = np.full_like(time, start)
    for moment, level in edges:
        before = np.interp(moment, time, wave)
        ramp = np.clip((time - moment) / EDGE_S, 0, 1)
        wave = np.where(time >= moment, before + (level - before) * ramp, wave)
    return wave


def search_plan(code):
    """Trial codes and decisions of a 4-bit search ending at code."""
    trials = []
    kept_code = 0
    for bit in (3, 2, 1, 0):
        trial = kept_code | 1 << bit
        kept = bool(code >> bit & 1)
        trials.append((trial, kept))
        if kept:
            kept_code = trial
    return trials


def envelope_wave(time, code, taus, ringing=RINGING_HZ):
    """Coil amplitude that settles after each code change, ringing as a damped cosine or not."""
    segments = [(start + EDGE_S / 2, coil_amplitude(trial), tau, beat)
                for start, (trial, _), tau, beat in zip(CHANGE_S, search_plan(code), taus, ringing)]
    segments.append((APPLY_S + EDGE_S / 2, coil_amplitude(code), 5e-9, 0.0))
    amplitude = np.zeros_like(time)
    level = 0.0
    for index, (start, target, tau, beat) in enumerate(segments):
        stop = segments[index + 1][0] if index + 1 < len(segments) else np.inf
        inside = (time >= start) & (time <= stop)
        elapsed = time[inside] - start
        amplitude[inside] = target + (level - target) * np.exp(-elapsed / tau) * np.cos(2 * np.pi * beat * elapsed)
        if np.isfinite(stop):
            elapsed = stop - start
            level = target + (level - target) * math.exp(-elapsed / tau) * math.cos(2 * math.pi * beat * elapsed)
    return amplitude


def trial_dbm(code):
    return 10 * math.log10(0.5 * coil_amplitude(code) ** 2 * extract.COIL_OHM / 1e-3)


def detector_difference(time, code, trip):
    """HOLD - REPL falling by 10 mV a dB of trial power, through zero at the trip power."""
    difference = np.full_like(time, 0.01)
    for change, (trial, _) in zip(CHANGE_S, search_plan(code)):
        inside = (time >= change) & (time < change + 70e-9)
        difference[inside] = 0.01 * (trip - trial_dbm(trial))
    return difference


def calibration_wave(code=11, strobes=4, taus=(7e-9, 9.5e-9, 6e-9, 8e-9), ringing=RINGING_HZ, trip=None):
    # uneven steps, as ngspice takes them
    rng = np.random.default_rng(11)
    steps = rng.uniform(1.5e-12, 3.5e-12, 200000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 470e-9]
    phase = 2 * np.pi * F0 * time
    wave = {
        "time": time,
        "v(boardn)": 0.0 * time,
        "v(xnet.coila)": envelope_wave(time, code, taus, ringing) * extract.COIL_OHM * np.sin(phase + 0.4),
        "v(outp)": 0.9 + 0.6 * np.sin(phase),
        "v(outn)": 0.9 - 0.6 * np.sin(phase),
        "v(xip.hold)": 1.2 + 0.0 * time,
        "v(xip.repl)": 1.19 + 0.0 * time,
    }
    if trip is not None:
        wave["v(xip.hold)"] = 1.19 + detector_difference(time, code, trip)

    strobe_edges, reset_edges, latch_edges = [], [], []
    bit_edges = {bit: [] for bit in range(4)}
    for index, (change, (trial, kept)) in enumerate(zip(CHANGE_S, search_plan(code))):
        bit = 3 - index
        bit_edges[bit].append((change, 1.8))
        if not kept:
            bit_edges[bit].append((change + 70e-9, 0.0))
        reset_edges += [(change + 40e-9, 0.0), (change + 70e-9, 1.8)]
        latch_edges.append((change + 60.5e-9, 1.8 if kept else 0.0))
        if index < strobes:
            strobe_edges += [(change + 60e-9, 1.8), (change + 70e-9, 0.0)]
    wave["v(xip.cmp_clk)"] = logic_wave(time, strobe_edges)
    wave["v(xip.det_rst)"] = logic_wave(time, reset_edges, start=1.8)
    wave["v(xip.cmp_out)"] = logic_wave(time, latch_edges)
    for bit in range(4):
        wave[f"v(code{bit})"] = logic_wave(time, bit_edges[bit])
    return wave


def expected_trials(code, taus, ringing=RINGING_HZ):
    """Trial power and settling error from the synthetic envelope itself."""
    period = 1 / F0
    fine = np.linspace(0, 470e-9, 2_000_001)
    amplitude = envelope_wave(fine, code, taus, ringing)
    trials = []
    for change, (trial, kept) in zip(CHANGE_S, search_plan(code)):
        release = change + 40e-9 + EDGE_S / 2
        strobe = change + 60e-9 + EDGE_S / 2
        window = (fine >= strobe - 10 * period) & (fine < strobe)
        last = (fine >= release - 2 * period) & (fine < release)
        triangle = 1 - np.abs(fine[last] - (release - period)) / period
        power = np.mean(amplitude[window])
        trials.append({
            "dbm": 10 * math.log10(0.5 * power ** 2 * extract.COIL_OHM / 1e-3),
            "kept": kept,
            "settle_err_db": 20 * math.log10(np.sum(amplitude[last] * triangle) / np.sum(triangle) / power),
        })
    return trials


def test_calibration_reads_code_power_and_strobes(tmp_path):
    write_raw(tmp_path / "cal.raw", calibration_wave())
    figures = extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)
    assert figures["code"] == 11
    assert figures["coil_dbm"] == pytest.approx(
        10 * math.log10(0.5 * coil_amplitude(11) ** 2 * extract.COIL_OHM / 1e-3), abs=0.01)
    assert figures["strobe4_swing_v"] == pytest.approx(0.6, abs=0.01)
    assert figures["strobe1_padcm_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["strobe2_hold_repl_mv"] == pytest.approx(10.0, abs=0.01)


def test_calibration_pad_extremes_over_the_whole_run(tmp_path):
    wave = calibration_wave()
    time = wave["time"]
    wave["v(outn)"] = wave["v(outn)"] - 1.05 * (np.abs(time - 120e-9) < 1e-9)
    wave["v(outp)"] = wave["v(outp)"] + 0.65 * (np.abs(time - 30e-9) < 1e-9)
    write_raw(tmp_path / "cal.raw", wave)
    figures = extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)
    assert figures["pad_min_v"] == pytest.approx(0.3 - 1.05, abs=1e-3)
    assert figures["pad_over_v"] == pytest.approx(1.5 + 0.65 - 1.8, abs=1e-3)


def test_calibration_with_missing_strobe_fails(tmp_path):
    write_raw(tmp_path / "cal.raw", calibration_wave(strobes=3))
    with pytest.raises(extract.RawError, match="strobes"):
        extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)


def test_trials_read_as_coil_power_with_their_decisions(tmp_path):
    taus = (7e-9, 9.5e-9, 6e-9, 8e-9)
    write_raw(tmp_path / "cal.raw", calibration_wave(11, taus=taus))
    figures = extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)
    expected = expected_trials(11, taus)

    assert [figures[f"trial{n}_kept"] for n in range(1, 5)] == [1, 0, 1, 1]
    for number, trial in enumerate(expected, start=1):
        assert figures[f"trial{number}_dbm"] == pytest.approx(trial["dbm"], abs=0.005)

    # kept at codes 8, 10 and 11, refused at 12
    assert figures["trip_low_dbm"] == pytest.approx(expected[3]["dbm"], abs=0.005)
    assert figures["trip_high_dbm"] == pytest.approx(expected[1]["dbm"], abs=0.005)
    # HOLD - REPL is flat in this wave, so no trip point is interpolated
    assert "trip_dbm" not in figures
    assert figures["trip_high_dbm"] - figures["trip_low_dbm"] == pytest.approx(
        20 * math.log10(coil_amplitude(12) / coil_amplitude(11)), abs=0.01)


def test_trip_point_interpolates_detector_difference_in_db(tmp_path):
    # a trip 30% of the way from code 11 to code 12 in dB; a swapped sign or a halved
    # difference would land it outside 0.01 dB
    trip = trial_dbm(11) + 0.3 * (trial_dbm(12) - trial_dbm(11))
    write_raw(tmp_path / "cal.raw", calibration_wave(11, trip=trip))
    figures = extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)
    assert figures["trip_dbm"] == pytest.approx(trip, abs=0.01)
    assert figures["trip_low_dbm"] < figures["trip_dbm"] < figures["trip_high_dbm"]


@pytest.mark.parametrize("code, side, message", [(15, "trip_low_dbm", "every trial was kept"),
                                                 (0, "trip_high_dbm", "every trial was refused")])
def test_one_sided_trip_point_prints_only_its_side(tmp_path, capsys, code, side, message):
    write_raw(tmp_path / "cal.raw", calibration_wave(code))
    figures = extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)
    expected = expected_trials(code, (7e-9, 9.5e-9, 6e-9, 8e-9))
    trips = {name: value for name, value in figures.items() if name.startswith("trip_")}
    pick = max if code == 15 else min
    assert trips == {side: pytest.approx(pick(trial["dbm"] for trial in expected), abs=0.005)}
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_trip_bracket_picks_highest_kept_and_lowest_refused(order):
    kept = [{"dbm": 13.2, "kept": True}, {"dbm": 14.1, "kept": True}, {"dbm": 11.0, "kept": True}]
    refused = [{"dbm": 16.0, "kept": False}, {"dbm": 14.8, "kept": False}, {"dbm": 15.3, "kept": False}]
    trials = [kept[i] for i in order] + [refused[i] for i in order]
    figures = extract.trip_bracket(trials)
    assert figures == {"trip_low_dbm": 14.1, "trip_high_dbm": 14.8}


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_trip_point_uses_the_bracketing_trials(order):
    kept = [{"dbm": 13.2, "kept": True, "hold_repl_mv": 9.0},
            {"dbm": 14.1, "kept": True, "hold_repl_mv": 3.0},
            {"dbm": 11.0, "kept": True, "hold_repl_mv": 30.0}]
    refused = [{"dbm": 16.0, "kept": False, "hold_repl_mv": -19.0},
               {"dbm": 14.8, "kept": False, "hold_repl_mv": -4.0},
               {"dbm": 15.3, "kept": False, "hold_repl_mv": -12.0}]
    trials = [kept[i] for i in order] + [refused[i] for i in order]
    figures = extract.trip_bracket(trials)
    assert figures["trip_dbm"] == pytest.approx(14.1 + 0.7 * 3 / 7)


def test_trip_point_not_interpolated_when_difference_rises(capsys):
    trials = [{"dbm": 14.1, "kept": True, "hold_repl_mv": -2.0},
              {"dbm": 14.8, "kept": False, "hold_repl_mv": 1.0}]
    figures = extract.trip_bracket(trials)
    assert "trip_dbm" not in figures
    assert "not interpolated" in capsys.readouterr().err


@pytest.mark.parametrize("taus, ringing, worst_trial", [
    ((7e-9, 9.5e-9, 6e-9, 8e-9), (44e6, 0.0, 44e6, 0.0), 2),
    ((8e-9, 6e-9, 9.5e-9, 7e-9), (0.0, 44e6, 0.0, 44e6), 1),
])
def test_settling_time_constant_and_error_at_release(tmp_path, taus, ringing, worst_trial):
    write_raw(tmp_path / "cal.raw", calibration_wave(11, taus=taus, ringing=ringing))
    figures = extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)
    expected = expected_trials(11, taus, ringing)

    for number, tau in enumerate(taus, start=1):
        assert figures[f"trial{number}_tau_ns"] == pytest.approx(tau * 1e9, rel=0.01)
        assert figures[f"trial{number}_settle_err_db"] == pytest.approx(
            expected[number - 1]["settle_err_db"], rel=0.03, abs=3e-4)
    assert figures["settle_tau_ns"] == pytest.approx(9.5, rel=0.01)
    worst = expected[worst_trial - 1]["settle_err_db"]
    assert worst == max((trial["settle_err_db"] for trial in expected), key=abs)
    assert figures["settle_err_db"] == pytest.approx(worst, rel=0.05)
    for number, beat in enumerate(ringing, start=1):
        assert figures[f"trial{number}_ringing_mhz"] == pytest.approx(beat * 1e-6, abs=0.5)


def test_downward_trial_reads_high_at_release(tmp_path):
    # search to code 4: 8 refused, 4 kept, 6 refused, 5 refused; trial 2 falls from 8 to 4
    taus = (5e-9, 11e-9, 5e-9, 5e-9)
    write_raw(tmp_path / "cal.raw", calibration_wave(4, taus=taus))
    figures = extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)
    expected = expected_trials(4, taus)
    assert [figures[f"trial{n}_kept"] for n in range(1, 5)] == [0, 1, 0, 0]
    assert expected[1]["settle_err_db"] > 0.1
    assert figures["settle_err_db"] == pytest.approx(expected[1]["settle_err_db"], rel=0.05)
    assert figures["settle_tau_ns"] == pytest.approx(11, rel=0.02)


def test_decision_from_the_comparator_where_the_code_pin_is_unclear(tmp_path):
    wave = calibration_wave(11)
    # trial 2 refuses bit 2; hold that pin half-way after its decision
    after = wave["time"] > CHANGE_S[1] + 70e-9
    wave["v(code2)"] = np.where(after, 0.9, wave["v(code2)"])
    write_raw(tmp_path / "cal.raw", wave)
    trials = extract.search_trials(extract.read_raw(tmp_path / "cal.raw"), 1.8)
    assert [trial["kept"] for trial in trials] == [True, False, True, True]


def test_unclear_or_disagreeing_decision_fails(tmp_path):
    wave = calibration_wave(11)
    after = wave["time"] > CHANGE_S[1] + 60e-9
    wave["v(xip.cmp_out)"] = np.where(after & (wave["time"] < CHANGE_S[2] + 60e-9), 1.8, wave["v(xip.cmp_out)"])
    write_raw(tmp_path / "disagree.raw", wave)
    with pytest.raises(extract.RawError, match="disagree"):
        extract.search_trials(extract.read_raw(tmp_path / "disagree.raw"), 1.8)

    wave = calibration_wave(11)
    middle = (wave["time"] > CHANGE_S[1] + 60e-9) & (wave["time"] < CHANGE_S[2] + 60e-9)
    wave["v(xip.cmp_out)"] = np.where(middle, 0.9, wave["v(xip.cmp_out)"])
    wave["v(code2)"] = np.where(wave["time"] > CHANGE_S[1] + 70e-9, 0.9, wave["v(code2)"])
    write_raw(tmp_path / "unclear.raw", wave)
    with pytest.raises(extract.RawError, match="neither"):
        extract.search_trials(extract.read_raw(tmp_path / "unclear.raw"), 1.8)


@pytest.mark.parametrize("name", ["v(xip.det_rst)", "v(xip.cmp_out)", "v(code1)"])
def test_search_without_a_vector_fails(tmp_path, name):
    wave = calibration_wave(11)
    del wave[name]
    write_raw(tmp_path / "cal.raw", wave)
    with pytest.raises(extract.RawError, match=name.replace("(", "\\(").replace(")", "\\)")):
        extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)


def test_truncated_calibration_raw_fails(tmp_path):
    path = tmp_path / "cal.raw"
    write_raw(path, calibration_wave(11))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(extract.RawError, match="truncated"):
        extract.read_raw(path)


def test_record_ending_before_the_last_decision_fails(tmp_path):
    wave = calibration_wave(11)
    keep = wave["time"] <= CHANGE_S[3] + 68e-9
    write_raw(tmp_path / "cal.raw", {name: values[keep] for name, values in wave.items()})
    with pytest.raises(extract.RawError, match="decision"):
        extract.search_trials(extract.read_raw(tmp_path / "cal.raw"), 1.8)


@pytest.mark.parametrize("direction", [1.0, -1.0])
@pytest.mark.parametrize("beat", [0.0, 44e6])
def test_fit_settling_recovers_a_known_time_constant(direction, beat):
    time = np.linspace(0, 38e-9, 150)
    values = 0.2 + direction * 0.05 * np.exp(-time / 9e-9) * np.cos(2 * np.pi * beat * time + 0.3)
    tau, ringing, final = extract.fit_settling(time + 5e-9, values)
    assert tau == pytest.approx(9e-9, rel=1e-3)
    assert ringing == pytest.approx(beat, abs=0.1e6)
    assert final == pytest.approx(0.2, rel=1e-4)


def test_fit_settling_without_settling_fails():
    time = np.linspace(0, 38e-9, 500)
    with pytest.raises(extract.RawError):
        extract.fit_settling(time, 0.2 + 0.0 * time)
    with pytest.raises(extract.RawError):
        extract.fit_settling(time[:5], 0.2 + 0.01 * np.exp(-time[:5] / 9e-9))


def test_envelope_of_a_steady_carrier():
    time = np.linspace(0, 20e-9, 40001)
    values = 0.17 * np.sin(2 * np.pi * F0 * time + 1.0) + 0.02 * np.sin(6 * np.pi * F0 * time)
    centres, amplitudes = extract.envelope(time, values, 2e-9, 12e-9)
    assert np.allclose(amplitudes, 0.17, rtol=1e-3)
    assert centres[0] == pytest.approx(2e-9 + 1 / F0, rel=1e-2)
    with pytest.raises(extract.RawError):
        extract.envelope(time, values, 2e-9, 3.5e-9)


STEP_S = 20e-9


def moving_wave(stop=40e-9, step=STEP_S, before=14, after=15, coil=FIRST_A, pa_amps=0.05, drv_amps=0.02):
    """Every node that moves, the switch nodes of the enabled cells swinging rail to rail.

    Cells at or above the code are parked: their switch nodes sit at ground with small dips.
    The code changes from before to after at step.
    """
    rng = np.random.default_rng(5)
    steps = rng.uniform(8e-12, 12e-12, int(stop / 8e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    phase = 2 * np.pi * F0 * time
    wave = {"time": time}
    for name in extract.moving_nodes():
        wave[name] = 0.9 + 0.5 * np.sin(phase)
    wave["v(vss)"] = 0.0 * time
    for cell in range(extract.CELLS):
        enabled = np.where(time >= step, cell < after, cell < before)
        for side, sign in (("p", 1.0), ("n", -1.0)):
            swing = 0.9 - 0.9 * np.tanh(sign * 20 * np.sin(phase))
            wave[f"v(xip.xcell{cell}.s{side})"] = np.where(enabled, swing, 0.2 * np.sin(phase))
    wave["v(xnet.coila)"] = coil * extract.COIL_OHM * np.sin(phase + 0.3)
    wave["v(boardn)"] = 0.0 * time
    wave["v(supplypa)"] = 1.8 + 0.0 * time
    wave["v(supplydrv)"] = 1.8 + 0.0 * time
    wave["i(vpa)"] = -(pa_amps + 0.03 * np.sin(2 * phase))
    wave["i(vdrv)"] = -(drv_amps + 0.01 * np.sin(phase))
    return wave


def spike(wave, name, at, level):
    """Hold a node at level for 60 ps about the moment at."""
    wave[name] = np.where(np.abs(wave["time"] - at) < 30e-12, level, wave[name])


def test_step_reads_the_code_and_the_extremes(tmp_path):
    wave = moving_wave()
    spike(wave, "v(xip.xcell14.sp)", 12e-9, -0.75)
    spike(wave, "v(xip.xcell3.ngaten)", 30e-9, 2.35)
    spike(wave, "v(outn)", 25e-9, -0.4)
    spike(wave, "v(outp)", 22e-9, 2.1)
    write_raw(tmp_path / "step.raw", wave)
    figures = extract.step_figures(extract.read_raw(tmp_path / "step.raw"), 1.8, 5)
    assert (figures["code_before"], figures["code_after"]) == (14, 15)
    assert figures["pad_min_v"] == pytest.approx(-0.4, abs=1e-9)
    assert figures["pad_over_v"] == pytest.approx(0.3, abs=1e-9)
    assert figures["node_min_v"] == pytest.approx(-0.75, abs=1e-9)
    assert figures["node_over_v"] == pytest.approx(0.55, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_node_extremes_pick_the_worst_node_in_both_orders(tmp_path, order):
    wave = moving_wave()
    first, last = "v(xip.xcell0.ndp)", "v(xip.vss14)"
    deep, shallow = (-0.9, -0.6) if order > 0 else (-0.6, -0.9)
    spike(wave, first, 15e-9, deep)
    spike(wave, last, 33e-9, shallow)
    spike(wave, first, 5e-9, 1.8 - shallow)
    spike(wave, last, 8e-9, 1.8 - deep)
    write_raw(tmp_path / "step.raw", wave)
    lowest, highest = extract.node_extremes(extract.read_raw(tmp_path / "step.raw"))
    assert lowest[1] == (first if order > 0 else last)
    assert lowest[0] == pytest.approx(-0.9, abs=1e-9)
    assert lowest[2] == pytest.approx(15e-9 if order > 0 else 33e-9, abs=0.05e-9)
    assert highest[1] == (last if order > 0 else first)
    assert highest[0] == pytest.approx(2.7, abs=1e-9)


def test_step_without_a_code_change_fails(tmp_path):
    write_raw(tmp_path / "step.raw", moving_wave(after=14))
    with pytest.raises(extract.RawError, match="no code step"):
        extract.step_figures(extract.read_raw(tmp_path / "step.raw"), 1.8, 5)


def test_step_record_too_short_fails(tmp_path):
    write_raw(tmp_path / "step.raw", moving_wave(stop=8e-9, step=4e-9))
    with pytest.raises(extract.RawError, match="shorter"):
        extract.step_figures(extract.read_raw(tmp_path / "step.raw"), 1.8, 5)


@pytest.mark.parametrize("name", ["v(xip.xcell9.stackn)", "v(xip.sumn14)", "v(xip.vddpa6)", "v(vdd)"])
def test_step_without_a_node_fails(tmp_path, name):
    wave = moving_wave()
    del wave[name]
    write_raw(tmp_path / "step.raw", wave)
    with pytest.raises(extract.RawError, match="not in the raw file"):
        extract.step_figures(extract.read_raw(tmp_path / "step.raw"), 1.8, 5)


def test_step_main_prints_figures_and_fails_on_a_truncated_file(tmp_path, capsys):
    path = tmp_path / "step.raw"
    write_raw(path, moving_wave())
    assert extract.main([str(path), "--mode", "step", "--periods", "5", "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "code_after = 15" in printed and "node_min_v = " in printed
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 4000])
    assert extract.main([str(path), "--mode", "step", "--periods", "5", "--vdd", "1.8"]) == 1
    assert extract.main([str(tmp_path / "absent.raw"), "--mode", "step", "--vdd", "1.8"]) == 1


def test_calibrated_code_power_and_efficiency(tmp_path):
    write_raw(tmp_path / "cal.raw", moving_wave(before=11, after=11, pa_amps=0.05, drv_amps=0.02))
    figures = extract.calibrated_code_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 20)
    assert figures["ppa_mw"] == pytest.approx(90.0, rel=1e-3)
    assert figures["pdrv_mw"] == pytest.approx(36.0, rel=1e-3)
    assert figures["psupply_mw"] == pytest.approx(126.0, rel=1e-3)
    watts = 0.5 * FIRST_A ** 2 * extract.COIL_OHM
    assert figures["eff_pct"] == pytest.approx(100 * watts / 0.126, rel=1e-3)


def test_calibrated_code_extremes_only_in_the_last_periods(tmp_path):
    wave = moving_wave(before=11, after=11)
    # the window is the last 20 periods, from about 19.8 ns
    spike(wave, "v(xip.xcell12.sn)", 10e-9, -1.2)
    spike(wave, "v(xip.xcell12.sn)", 35e-9, -0.65)
    spike(wave, "v(xip.ckp4)", 18e-9, 2.8)
    spike(wave, "v(xip.ckp4)", 25e-9, 2.0)
    write_raw(tmp_path / "cal.raw", wave)
    figures = extract.calibrated_code_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 20)
    assert figures["node_min_v"] == pytest.approx(-0.65, abs=1e-9)
    assert figures["node_over_v"] == pytest.approx(0.2, abs=1e-9)


def test_calibrated_code_with_wrong_supply_sign_or_missing_vector_fails(tmp_path):
    write_raw(tmp_path / "sign.raw", moving_wave(pa_amps=-0.05, drv_amps=-0.02))
    with pytest.raises(extract.RawError, match="not positive"):
        extract.calibrated_code_figures(extract.read_raw(tmp_path / "sign.raw"), 1.8, 20)
    for name in ("i(vpa)", "v(xip.xcell0.pgatep)"):
        wave = moving_wave()
        del wave[name]
        write_raw(tmp_path / "short.raw", wave)
        with pytest.raises(extract.RawError):
            extract.calibrated_code_figures(extract.read_raw(tmp_path / "short.raw"), 1.8, 20)
