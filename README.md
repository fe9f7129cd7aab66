# ribcoil

ribcoil is a 990 MHz differential class-D power amplifier macro for SKY130. It drives the primary coil of an inductive power link to a medical implant from a wearable base station. Fifteen unit cells each switch a pair of MIM unit capacitors between the supply and ground, and the capacitors sum at one pad per side, so the coil current follows the number of enabled cells. At every enable a 4-bit successive-approximation loop senses the pad swing with a peak detector and a latched comparator and picks the cell count that puts 14 dBm into the coil, whatever the process, supply and temperature. Supply is 1.62 to 1.98 V and temperature -20 to 85 C.

```
 CKP/CKN (990 MHz) ──► rf_buf ──► pa_cell x15 ──► OUTP/OUTN ──► bond wires ──► matching network ──► coil
                                     ▲  2 switches and 2 MIM     │ rf_pad                 tank C, L-section   9.3 nH, 1.8 ohm
                                     │  units a cell            │
 CLK (100 MHz), EN ──► ribcoil_cal ──┘ EN[14:0]   cmp ◄── det ◄─┘ capacitive divider, peak follower, replica on VREF
 MAN, CODE_IN[3:0],    SAR, trim table, ramps, sequencer ──► DET_RST, CMP_CLK, DONE, CODE[3:0], LOW
 TRIM[2:0] ──────────►
 VREF ───────────────────────────────────────────────────► det
 VDDPA (switches), VDD (drivers, sense, logic), VSS through bond wires; decap on chip
```

## Results

Four of the six blocks are drawn in Magic and extracted: the unit cell (`pa_cell`, 85.8 by 71.5 um), the carrier buffer (`rf_buf`, 27.2 by 18.0 um), the detector (`det`, 313.5 by 64.4 um) and the comparator (`cmp`, 39.2 by 87.8 um). The pads with their ESD and bias (`rf_pad`) and the decoupling (`decap`) stay schematics. The level above takes its wire loads from the floorplan below: every bus along the row is a ladder of one R and C section a cell, fed from the row's centre. The macro measures 1287.6 by 853.5 um (1.10 mm²).

![floorplan](doc/img/floorplan.png)

The figures come from the CI run of the commit "Park link's fourth gate kept" (run E of `doc/datasheet.rst`), and the model's rows from the CI run of the commit "CI on the slower machine" (run J), after the model's benches changed, with the four drawn blocks extracted in every whole-circuit bench (signoff's own table still marks these rows as schematic, because `rf_pad` and `decap` are schematics). The model takes its parameters from block benches on the same netlists at each corner. The limits are the ribcoil specification's, and the project's own rows follow them. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| Coil power at full code (dBm) | 17 at tt, 15 at every corner | 17.16 | 15.89 | 15.93 | 18.17 | pa_full |
| Efficiency at full code (%) | 35 or more | 37.96 | 38.04 | 37.13 | 37.97 | pa_full |
| Supply power at full code (mW) | 200 or less at tt | 137.0 | 102.1 | 105.5 | 172.9 | pa_full |
| Lowest node (V) | -0.5 or more | -0.37 | -0.23 | -0.26 | -0.42 | pa_full |
| Highest node above supply (V) | 0.5 or less | 0.34 | 0.30 | 0.29 | 0.42 | pa_full |
| Tank capacitor peak (V) | 14 to 16 at tt | 14.43 | 12.48 | 12.53 | 16.22 | pa_full |
| Third harmonic at the coil (dBc, stretch) | -30 or less at tt | -48.8 | -51.0 | -50.3 | -48.2 | pa_full |
| Switch-node edge spread over the array (ps) | 5 or less (project) | 0.28 | 0.27 | 0.10 | 0.33 | pa_full |
| Rising dead time (ps) | 1 or more (project) | 16.7 | 41.5 | 42.3 | 1.30 | cell |
| Calibrated coil power (dBm) | 12.5 to 15.5 | 14.49 | 14.67 | 14.72 | 14.68 | cal, logic in d_cosim |
| Calibrated code | | 11 | 13 | 13 | 10 | cal |
| Trip point read as coil power (dBm) | | 14.86 | 15.00 | 15.13 | 14.80 | cal |
| Enable to DONE (ns) | 400 or less | 312.7 | 312.7 | 312.7 | 312.7 | cal |
| Efficiency at the calibrated code (%) | | 19.0 | 26.5 | 25.8 | 17.1 | cal |
| Supply power at the calibrated code (mW) | | 147.7 | 110.9 | 115.1 | 171.8 | cal |
| Pads over the whole calibration, lowest / highest above supply (V) | -0.5 / 0.5 (project) | 0.14 / 0.46 | -0.03 / 0.45 | -0.04 / 0.46 | 0.01 / 0.49 | cal |
| Nodes at the calibrated code, parked cells included, lowest / highest above supply (V) | -0.5 / 0.5 (project) | -0.26 / 0.23 | -0.28 / 0.28 | -0.37 / 0.29 | -0.17 / 0.15 | cal |
| Nodes over one step from code 14 to 15, lowest / highest above supply (V) | -0.5 / 0.5 (project) | -0.39 / 0.39 | -0.43 / 0.35 | -0.39 / 0.34 | -0.40 / 0.48 | step |
| Network load error at 990 MHz (%) | 5 or less | 3.00 | 3.84 | 3.81 | 3.81 | network, AC |
| Detector and comparator offset, worst of 30 samples (mV) | 7 or less | | -4.84 (range -4.84 to +3.52) | | | offset |
| Chain offset without mismatch (mV), decisions at ±1 mV | within 1 (project) | +0.31 | -0.19 | -1.06, missed | +0.94 | detcmp |
| Model against transistors, full-code coil power (dB) | 0.5 or less | 0.015 | 0.016 | 0.023 | 0.013 | model_agree |
| Model against transistors, full-code pad swing (%) | 5 or less (project) | 3.58 | 1.94 | 3.19 | 1.42 | model_agree |
| Model against transistors, code-12 coil power (dB) | 0.2 or less (project) | 0.034 | 0.081 | 0.085 | 0.011 | model_part |
| Model against transistors, code-12 pad swing (%) | 2.5 or less (project) | 2.90, missed | 1.84 | 2.31 | 2.96, missed | model_part |
| Model smallest step between codes (dB) | 0.01 or more | 0.572 | 0.593 | 0.582 | 0.579 | model |
| Model calibrated coil power (dBm), code | 12.5 to 15.5 (project) | 14.59, 11 | 14.68, 13 | 14.74, 13 | 14.76, 10 | model |
| Model calibrated coil power, 30 mismatch samples (dBm) | 12.5 to 15.5 | | 14.63 to 14.69 | | | model_spread |
| Logic testbench failures, unknown outputs | 0 | 0, 0 | | | | logic, Icarus |
| Route violations, worst setup and hold slack (ns) | 0, 0 or more | 0, 0.600, 0.107 | | | | flow, sky130hd ss and ff Liberty, 5% derate |
| R_p (ohm) | 52.4 to 52.6 | 52.52 | | | | sizing |
| W_opt against numeric minimum (%) | 1 or less | 1e-6 | | | | sizing |
| Switch pair resistance against a/W (%) | 1 or less | 0.002 | | | | sizing |

The efficiency stretch row (45% at tt after extraction) is not reached (37.96%). Two project rows are not met, the chain offset at ss_hot and the model's code-12 pad swing at tt and ff_cold; they stand in `signoff/pending` with their three attempts in `doc/design_notes.rst`. The switches are 2.6 times W_opt (1080 um of nfet a side over the array, a pair resistance of 2.14 ohm), which trades the typical coil margin (0.16 dB) against the efficiency at the slow corners. A parked cell joins its two switch nodes through a link transistor that holds until the cell's first switch edge, which keeps the parked nodes inside the node row and costs about 2 points of full-code efficiency.

![pa_cell layout](doc/img/pa_cell.png)

Rows that are not met, and every part of the specification not built yet, stand in `signoff/pending`.

## Setting up and running

The tools come with the machine: ngspice 45 with Verilator for `d_cosim`, Icarus Verilog, Magic, OpenROAD with Yosys and KLayout under the kit's stock OpenROAD flow scripts (`$FLOW_HOME`), and `signoff`, the project's sign-off tool. The Python packages are listed in `requirements.txt`.

```
python3 -m pip install -r requirements.txt && make
```

builds the calibration logic's `d_cosim` library from source (`build/cosim/ribcoil_cal_cosim.so`) and draws and extracts the four drawn blocks in Magic (`build/layout/CELL/`).

```
make cal
```

runs the whole circuit from EN rising at tt, with the logic acting, and prints the calibrated coil power, the code and the time to DONE (about 10 minutes of CPU).

```
make check
```

runs the tests exactly as CI does: the unit tests, then `signoff run` on every configuration in `signoff/` (`ribcoil.toml` for the whole circuit, and `pa_cell.toml`, `rf_buf.toml`, `det.toml` and `cmp.toml` for each drawn block alone), then prints `signoff/pending`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CKP, CKN | in | 990 MHz differential carrier, rail to rail |
| CLK | in | 100 MHz calibration clock |
| EN | in | high starts a calibration, or a manual ramp when MAN is high; low resets the logic and parks every cell |
| MAN | in | sampled as EN rises: high skips the search and ramps the array to CODE_IN |
| CODE_IN[3:0] | in | the code applied in manual mode; a change after DONE ramps to the new code |
| TRIM[2:0] | in | two's complement, -4 to +3, about 1 dB a step: the applied code is the calibrated code times 10^(TRIM/20), rounded and held to 0..15 (ignored in manual mode); a change after DONE ramps to the new code without a new search |
| VREF | in | calibration reference from the host's bandgap buffer, 0.600 V ±1% (0.594 to 0.606 V) at the pin. A 15 ohm poly resistor behind the pin damps the chip-to-board resonance. |
| OUTP, OUTN | pad | switched-capacitor outputs to the matching network, two bond wires each |
| DONE | out | high when the calibration or a ramp has finished; low while a ramp runs |
| CODE[3:0] | out | enabled cell count, after TRIM |
| LOW | out | high with DONE when the search kept every trial: no carrier, or a supply under about 1.3 to 1.4 V. An open network is not flagged, because its pads still swing |
| VDDPA | supply | switch supply, 1.62 to 1.98 V |
| VDD | supply | drivers, sense blocks and logic, same voltage as VDDPA |
| VSS | ground | |

EN must stay low until the supplies, VREF, CLK and the carrier are valid. Without carrier the pads do not swing, every trial reads below the threshold, and the search ends at code 15 with LOW high; EN must then be taken low before the carrier starts, and raised again once it runs. After a loss of the carrier, EN must be low before the carrier returns, because a carrier that starts with cells enabled takes the pads outside the specification's node row. The search runs only at EN's rising edge and the code is then held, so the coil power follows VDDPA as its square, and EN must be taken low and high again after the supply moves. MAN, CODE_IN and TRIM are synchronised to CLK, and a new CODE_IN or TRIM is taken once two successive samples agree. They must be steady from one CLK period before EN rises until three periods after it.

Every code change that MAN, CODE_IN or TRIM makes is a ramp of one cell each 10 CLK periods, so the pads' common mode, which their bias pulls back in about 66 ns, never moves by more than one cell at a time. The search keeps its own steps.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file: pa_cell, rf_buf, rf_pad, det, cmp, decap |
| `ip/` | `ribcoil.spice`, the top level, which the benches include |
| `rtl/` | `ribcoil_cal.sv`, its `d_cosim` wrapper, and `tb/` with the logic's testbench around the model and its reset testbench |
| `model/` | the real-number SystemVerilog model of the code-to-amplitude loop |
| `flow/` | the OpenROAD flow script for `ribcoil_cal`, its configuration and constraints |
| `bench/` | one ngspice deck a bench, `board.spice` with the package, matching network, coil and host drivers, and `crossings.toml` with the crossing corners |
| `layout/` | one Magic script a drawn block (`pa_cell.tcl`, `rf_buf.tcl`, `det.tcl`, `cmp.tcl`), `floorplan.py` for the macro's floorplan, and `picture.py` |
| `ribcoil/` | the sizing script, the harmonic and efficiency extractor, and the model's parameter benches |
| `signoff/` | `ribcoil.toml` and one configuration a drawn block, the copied locked limits and corners, and `pending` |
| `tests/` | unit tests, `cases/` (the `d_cosim` smoke deck), `faults/` (planted bugs) |
| `doc/` | `datasheet.rst`, `design_review.rst`, `design_notes.rst`, `plots.py` and `img/` |

`make logic` runs the logic's testbench around the model and its reset testbench in Icarus, `make flow` takes `ribcoil_cal` through OpenROAD (about 2 minutes), `make model` runs the model's sweep and calibration at tt, and `make plots` redraws the datasheet's curves from the CI run's folder. `make smoke` runs the logic alone through `d_cosim` with kit cells on every pin. `make crossings` runs the short benches, `pa_full` and `cal` at the crossings of the specification's ranges, and `cal` with six mismatch samples at ff, 1.62 V and -20 C (about two hours of CPU), `make picture` redraws `doc/img/pa_cell.png` with the `klayout` module of `$PYTHON_EXE`, and `make floorplan` redraws `doc/img/floorplan.png` after `make layout` and `make flow` and prints the macro's area and bus lengths. None of them gates CI.
