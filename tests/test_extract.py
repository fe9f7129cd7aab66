import math

import numpy as np
import pytest

from ribcoil import extract
from tests.rawfile import write_raw

F0 = extract.CARRIER_HZ
FIRST_A = 0.245
THIRD_A = 0.0098


def full_code_wave(first=FIRST_A, third=THIRD_A, supply_sign=-1.0):
    # uneven steps, as ngspice takes them
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 8e-12, 12000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 45 / F0]
    phase = 2 * np.pi * F0 * time
    coil = first * np.sin(phase + 0.3) + third * np.sin(3 * phase - 1.1)
    vdd = 1.8
    return {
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
        "v(xip.xcell1.sp)": 0.9 - 0.95 * np.sign(np.sin(phase)),
        "v(xip.xcell1.xm1.msky#dbody)": 5.0 + 0.0 * time,
    }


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


def calibration_wave(code=11, strobes=4):
    time = np.linspace(0, 470e-9, 300001)
    phase = 2 * np.pi * F0 * time
    wave = {
        "time": time,
        "v(boardn)": 0.0 * time,
        "v(xnet.coila)": 0.17 * extract.COIL_OHM * np.sin(phase),
        "v(outp)": 0.9 + 0.6 * np.sin(phase),
        "v(outn)": 0.9 - 0.6 * np.sin(phase),
        "v(xip.hold)": 1.2 + 0.0 * time,
        "v(xip.repl)": 1.19 + 0.0 * time,
    }
    clock = np.zeros_like(time)
    for index in range(strobes):
        start = 80e-9 + 70e-9 * index
        clock[(time >= start) & (time < start + 10e-9)] = 1.8
    wave["v(xip.cmp_clk)"] = clock
    for bit in range(4):
        wave[f"v(code{bit})"] = (1.8 if code >> bit & 1 else 0.0) + 0.0 * time
    return wave


def test_calibration_reads_code_power_and_strobes(tmp_path):
    write_raw(tmp_path / "cal.raw", calibration_wave())
    figures = extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)
    assert figures["code"] == 11
    assert figures["coil_dbm"] == pytest.approx(10 * math.log10(0.5 * 0.17 ** 2 * 1.8 / 1e-3), abs=0.01)
    assert figures["strobe4_swing_v"] == pytest.approx(0.6, abs=0.01)
    assert figures["strobe1_padcm_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["strobe2_hold_repl_mv"] == pytest.approx(10.0, abs=0.01)


def test_calibration_with_missing_strobe_fails(tmp_path):
    write_raw(tmp_path / "cal.raw", calibration_wave(strobes=3))
    with pytest.raises(extract.RawError, match="strobes"):
        extract.calibration_figures(extract.read_raw(tmp_path / "cal.raw"), 1.8, 40)
