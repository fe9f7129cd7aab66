import numpy as np
import pytest

from ribcoil import extract, ramp
from tests.rawfile import write_raw

F0 = extract.CARRIER_HZ
VDD = 1.8


def mode_run(codes, strobe_ends=(), done_at=None, stop=None):
    """A run whose code takes codes[i] = (time, value) in turn, with DONE rising at done_at."""
    last = codes[-1][0]
    stop = stop or last + 60e-9
    time = np.arange(0.0, stop, 5e-12)
    value = np.zeros_like(time, dtype=int)
    for start, code in codes:
        value[time >= start] = code
    wave = {"time": time}
    for bit in range(4):
        wave[f"v(code{bit})"] = VDD * ((value >> bit) & 1)
    wave["v(en)"] = VDD * (time > 7.6e-9)
    wave["v(done)"] = VDD * (time > (done_at or last + 10e-9))
    wave["v(low)"] = 0.0 * time
    clock = np.zeros_like(time)
    for end in strobe_ends:
        clock[(time > end - 10e-9) & (time <= end)] = VDD
    wave["v(xip.cmp_clk)"] = clock
    phase = 2 * np.pi * F0 * time
    wave["v(boardn)"] = 0.9 + 0.0 * time
    wave["v(xnet.coila)"] = 0.9 + 0.1 * np.sin(phase) * extract.COIL_OHM
    wave["v(outp)"] = 0.9 + 1.0 * np.sin(phase)
    wave["v(outn)"] = 0.9 - 1.1 * np.sin(phase)
    wave["v(xip.xcell3.sp)"] = -0.3 + 0.0 * time
    return wave


def figures_of(tmp_path, wave):
    path = tmp_path / "ramp.raw"
    write_raw(path, wave)
    return ramp.ramp_figures(extract.read_raw(path), VDD)


def test_manual_ramp_of_one_cell_each_100_ns(tmp_path):
    codes = [(30e-9 + 100e-9 * step, step + 1) for step in range(4)]
    figures = figures_of(tmp_path, mode_run(codes))
    assert figures["code"] == 4
    assert figures["ramp_moves"] == 4
    assert figures["ramp_largest_step"] == 1
    assert figures["ramp_spacing_min_ns"] == pytest.approx(100, abs=0.05)
    assert figures["t_done_ns"] == pytest.approx(330 + 10 - 7.6, abs=0.05)
    assert figures["pad_min_v"] == pytest.approx(-0.2, abs=1e-3)
    assert figures["pad_over_v"] == pytest.approx(0.9 + 1.1 - VDD, abs=1e-3)
    assert figures["node_min_v"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["coil_dbm"] == pytest.approx(10 * np.log10(0.5 * 0.01 * 1.8 / 1e-3), abs=0.01)


def test_search_steps_are_not_ramp_steps(tmp_path):
    # search 8, 12, 10, 11, then a ramp down to 7 at 100 ns a cell
    search = [(30e-9, 8), (100e-9, 12), (170e-9, 10), (240e-9, 11)]
    strobes = [90e-9, 160e-9, 230e-9, 300e-9]
    down = [(400e-9 + 100e-9 * step, 10 - step) for step in range(4)]
    figures = figures_of(tmp_path, mode_run(search + down, strobe_ends=strobes))
    assert figures["code"] == 7
    assert figures["ramp_moves"] == 4
    assert figures["ramp_largest_step"] == 1
    assert figures["ramp_spacing_min_ns"] == pytest.approx(100, abs=0.05)


def test_jump_and_short_spacing_are_seen(tmp_path):
    codes = [(30e-9, 1), (130e-9, 3), (160e-9, 4)]
    figures = figures_of(tmp_path, mode_run(codes))
    assert figures["ramp_largest_step"] == 2
    assert figures["ramp_spacing_min_ns"] == pytest.approx(30, abs=0.05)


def test_done_low_at_the_end_fails(tmp_path):
    wave = mode_run([(30e-9, 1), (130e-9, 2)], done_at=1.0)
    with pytest.raises(extract.RawError, match="DONE"):
        figures_of(tmp_path, wave)


def test_missing_vector_fails(tmp_path):
    wave = mode_run([(30e-9, 1), (130e-9, 2)])
    del wave["v(low)"]
    with pytest.raises(extract.RawError, match="low"):
        figures_of(tmp_path, wave)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    write_raw(path, mode_run([(30e-9, 1), (130e-9, 2)]))
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 100])
    with pytest.raises(extract.RawError, match="truncated"):
        ramp.ramp_figures(extract.read_raw(path), VDD)


def test_skewed_pins_count_one_move(tmp_path):
    # 7 to 8 with the low bits falling 30 ps after the high bit rises reads 15 for 30 ps
    codes = [(30e-9, 7), (130e-9, 15), (130.03e-9, 8), (230e-9, 9)]
    figures = figures_of(tmp_path, mode_run(codes))
    assert figures["ramp_moves"] == 3
    assert figures["ramp_largest_step"] == 7
    assert figures["ramp_spacing_min_ns"] == pytest.approx(100, abs=0.05)
