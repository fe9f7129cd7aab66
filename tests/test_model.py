import math

import numpy as np
import pytest

from ribcoil import model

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
