# needlepump

needlepump is a tri-state phase-frequency detector and differential charge pump for the clock-synthesis PLL of an optical-link transceiver. It is built from IHP SG13G2 sg13_hv devices on one supply of 2.97 V to 3.63 V, from -20 C to 100 C. The pump delivers 20 uA into the loop filter, from 0.7 V to 2.3 V on its output. Its up and down currents are matched by replica feedback: op1 holds the replica drain node N1 at the output voltage and servoes the gate GP of both PMOS sources until the replica source carries exactly the replicated sink current. op2 holds the dummy node at the output voltage, so the current steered away from the output sees the same voltage as the output.

```
              +------------------------------ needlepump ------------------------------+
 REF -------->| pfd                  core                                               |
 FB  -------->| two flip-flops,      PMOS source (GP) --- UPB / UP switches ---+------->|--- OUT ---> loop filter
 EN  -------->| reset path,          cascode sink ------- DN / DNB switches ---+        |
              | S2D converters       replica: source, on-switches, sink; node N1        |
 IBIAS ------>|                      bias mirror, start-up clamp, EN switches           |
              |                      op1: N1 (+), OUT (-) -> GP, Miller Cc + Rz to N1   |
              |                      op2: OUT (+) -> DUMMY (buffer, 2 pF)               |
              +-------------------------------------------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| REF | input | reference clock, 50 MHz, CMOS levels |
| FB | input | divided VCO clock, same levels |
| EN | input | enable, active high; low holds the PFD in reset, turns the pump and both amplifiers off and leaves OUT at high impedance |
| IBIAS | input | 20 uA sourced into the pin, taken by a diode-connected NMOS |
| OUT | output | pump output to the loop filter, 0.7 V to 2.3 V |
| VDD, VSS | supply | 2.97 V to 3.63 V |

## Results

Figures from the CI run of commit 666724d (`make test` in a clean clone, 2026-12-19), taken from the run's spec/table.md. Every figure is of the schematic: no block is drawn yet, so the rows that the specification states on the extracted layout are held to the schematic for now. The model is not built yet.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| function_typical: pull toward the faster clock, FB 46/51 and 56/51 of REF | at least 9 uA | 9.83 uA | typical | 9.83 | met, schematic |
| function: the same at every corner | at least 9 uA | 9.79 uA | slow | 9.79 to 9.88 | met, schematic |
| startup: EN rising to OUT at 0.7 V from 0 V | at most 3 us | 1.48 us | slow | 1.31 to 1.48 | met, schematic |
| startup_mc: the same, 10 mismatch samples | at most 3 us | 1.41 us | typical, sample 5 | 1.37 to 1.41 | met, schematic |
| mismatch: worst \|Iup-Idn\|/Icp, 0.7 V to 2.3 V | at most 2 % | 0.00017 % | fast | 0.00009 to 0.00017 | met, schematic |
| mismatch_mc: signed at 1.5 V, mean -/+ 3 sigma of 30 samples | -4 % to 4 % | -2.52 % | typical | -2.52 to 2.33 | met, schematic |
| charge: net charge per cycle in phase, 0.7, 1.5, 2.3 V | -10 fC to 10 fC | 0.57 fC | slow, 2.3 V | -0.49 to 0.57 | met, schematic |
| gain: charge-versus-phase slope, 0.7, 1.5, 2.3 V | 18 uA to 22 uA | 19.19 uA | slow, 2.3 V | 19.19 to 19.67 | met, schematic |
| pm_op1: replica loop, 0.7 V to 2.3 V | at least 55 deg | 68.9 deg | fast, 2.3 V | 68.9 to 100.6 | met, schematic |
| pm_op2: dummy buffer, 0.7 V to 2.3 V | at least 55 deg | 64.2 deg | fast, 2.3 V | 64.2 to 78.6 | met, schematic |
| power: supply power, 50 MHz in phase | at most 1.1 mW | 0.80 mW | typical | 0.80 | met, schematic |
| model_agreement: model against extracted mismatch curve | at most 0.5 pp | | | | open, model not built |
| spo (stretch): static phase offset of the model's lock transient | none | | | | not measured, model not built |
| mismatch_1pct (stretch): worst mismatch at most 1 % | at most 1 % | 0.00017 % | fast | | met without mismatch samples, schematic |
| mismatch_wide (stretch): worst mismatch over 0.5 V to 2.5 V | at most 2 % | 0.0010 % | fast | | met without mismatch samples, schematic |

The mismatch rows without samples show the systematic error of the replica loop alone. With mismatch, one sigma at 1.5 V is 0.81 %, and the worst of the 30 samples reaches 1.55 %. signoff/pending lists what is still open: the model and its row, the layouts of core and op1, the planted faults, the PVT record outside CI, and the datasheet.

## Blocks

| Block | File | Contents |
|---|---|---|
| pfd | netlist/pfd.spice | two static CMOS flip-flops with reset, a reset path that delays only the assertion of reset, two single-to-differential converters with cross-coupled alignment inverters |
| core | netlist/core.spice | bias mirror and wide-swing cascode bias, main and replica branches, steering switches, Miller compensation of the replica loop, start-up clamp, EN switches |
| op1 | netlist/op1.spice | complementary-input folded-cascode OTA, about 25 uA, closing the replica loop |
| op2 | netlist/op2.spice | the same topology at about 88 uA, with 2 pF on its output, as the buffer that holds DUMMY |
| needlepump | netlist/needlepump.spice | the top level with the estimated wire loads between blocks |
| lf | netlist/lf.spice | bench load: 40 pF in series with 10 kOhm, in parallel with 4 pF (cap_cmim and rppd) |

The benches in bench/ are plain ngspice decks. REF and FB reach the PFD through the bench driver (bench/driver.spice) from a 50 Ohm source with 100 ps edges, and the drivers have their own supply. bench/measure.py computes each figure from what its deck writes, and tests/test_measure.py tests it.

## Tools

The project needs these tools of the machine image: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3 with pytest (installed by `.ci/run`), and `signoff`, the sign-off command of this workplace. `signoff` runs the benches at the typical, slow and fast corners of the locked limits (signoff/needlepump.limits.toml, an exact copy of the locked file), with fixed-seed mismatch where a row asks for it, and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at the typical corner: frequency detection (top) and supply power, with their figures |
| `make test` | everything CI runs: the tests of the measurement code, then `signoff run signoff/needlepump.toml`, whole |

CI (`.ci/run`) installs pytest and calls `make test`. The CI run above took 258 s of wall time on 8 cores (4.3 minutes, against an aim of 30 minutes).

## Documents

doc/design_review.rst holds the findings of the reviews of the plan and of its later changes, with the row or run that covers each. doc/plan_changes.rst lists where the circuit departs from the plan. doc/design_notes.rst records each design failure met so far, with its cause and fix.
