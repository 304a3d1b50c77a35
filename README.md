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
| EN | input | enable, active high, CMOS levels with edges of 20 ns or less; low holds the PFD in reset, turns the pump and both amplifiers off and leaves OUT at high impedance, with Cc cut off so that OUT keeps its level |
| IBIAS | input | 20 uA sourced into the pin, taken by a diode-connected NMOS |
| OUT | output | pump output to the loop filter, 0.7 V to 2.3 V |
| VDD, VSS | supply | 2.97 V to 3.63 V |

## Results

Figures from the CI run of commit 351d690 (`.ci/run` in a clean clone beside ../shared, 2026-12-21), taken from the run's spec/table.md and spec/values.csv. signoff/op1.toml and signoff/core.toml ended `SIGNOFF PASS`, and signoff/needlepump.toml ended `SIGNOFF OPEN`: every row is met but model_pull, which is listed in signoff/pending as out of reach after three recorded attempts (doc/design_notes.rst, Pull with FB slow, three attempts). core and op1 are simulated from their extracted layouts (wiring capacitance from Magic), and pfd and op2 from their schematics, which the specification keeps schematic. So every transistor row below is of the extracted core and op1, although signoff's own table calls each row met on the schematic, because pfd and op2 are. Model rows are of the SystemVerilog model with tables fitted from the extracted blocks at the same corner.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| function_typical: pull toward the faster clock, FB 46/51 and 56/51 of REF | at least 9 uA | 9.79 uA | typical | 9.79 | met, extracted |
| function: the same at every corner | at least 9 uA | 9.75 uA | slow | 9.75 to 9.85 | met, extracted |
| startup: EN rising to OUT at 0.7 V from 0 V | at most 3 us | 1.59 us | slow | 1.37 to 1.59 | met, extracted |
| startup_mc: the same, 10 mismatch samples | at most 3 us | 1.52 us | typical, sample 2 | 1.48 to 1.52 | met, extracted |
| mismatch: worst \|Iup-Idn\|/Icp, 0.7 V to 2.3 V | at most 2 % | 0.00011 % | typical | 0.00007 to 0.00011 | met, extracted |
| mismatch_mc: signed at 1.5 V, mean -/+ 3 sigma of 30 samples | -4 % to 4 % | -2.76 % | typical | -2.76 to 2.75 | met, extracted |
| charge: net charge per cycle in phase, 0.7, 1.5, 2.3 V | -10 fC to 10 fC | 1.19 fC | typical, 2.3 V | -0.85 to 1.19 | met, extracted |
| gain: charge-versus-phase slope, worse sign, 0.7, 1.5, 2.3 V | 18 uA to 22 uA | 19.44 uA | slow, 1.5 V | 19.44 to 19.73 | met, extracted |
| pm_op1: replica loop, idle and UP or DN held, 0.7 V to 2.3 V | at least 55 deg | 62.3 deg | fast, 1.9 V | 62.3 to 97.1 | met, extracted |
| pm_op2: dummy buffer, idle and UP or DN held, 0.7 V to 2.3 V | at least 55 deg | 61.7 deg | fast, 0.7 V | 61.7 to 79.0 | met, extracted |
| power: supply power, 50 MHz in phase | at most 1.1 mW | 0.81 mW | typical | 0.81 | met, extracted |
| model_agreement: model against extracted mismatch curve, 0.7 V to 2.3 V | at most 0.5 pp | 9.1e-06 pp | fast | 7.7e-07 to 9.1e-06 | met, model |
| spo (stretch): static phase offset of the model's lock transient | none | 9.81 ps | typical | -0.23 to 14.3 | measured, model |
| mismatch_1pct (stretch): worst mismatch at most 1 % | at most 1 % | 0.00011 % | typical | 0.00007 to 0.00011 | met without mismatch samples, extracted |
| mismatch_wide (stretch): worst mismatch over 0.5 V to 2.5 V | at most 2 % | 0.00086 % | fast | 0.00018 to 0.00086 | met without mismatch samples, extracted |
| enable (project's own): change of OUT across an EN toggle, EN through the driver and with 20 ns edges at the pin, 0.7, 1.5, 2.3 V | -2 mV to 2 mV | -0.98 mV | fast, driver, 0.7 V | -0.98 to 0.74 | met, extracted |
| model_mismatch (project's own): the model's worst mismatch, 0.7 V to 2.3 V | at most 2 % | 7.1e-05 % | fast | 5.8e-05 to 7.1e-05 | met, model |
| model_mismatch_typical (project's own): the same at typical alone | at most 2 % | 5.9e-05 % | typical | 5.9e-05 % | met, model |
| model_gain (project's own): slope of each sign against the transistors' at 0.8, 1.6, 2.2 V, in % of 20 uA | at most 0.5 % | 0.417 % | fast | 0.141 to 0.417 | met, model against extracted |
| model_gain_typical (project's own): the same at typical alone | at most 0.5 % | 0.141 % | typical | 0.141 % | met, model against extracted |
| model_gain_between (project's own): the same at 2.2 V from the table's rows at 2.1 V and 2.3 V alone, typical | at most 0.5 % | 0.141 % | typical | 0.141 % | met, model against extracted |
| model_step_charge (project's own): excess charge of one step against the transistors' | at most 0.2 fC | 0.0828 fC | fast | 0.0354 to 0.0828 | met, model against extracted |
| model_pull (project's own): pull at 10 % frequency error against the transistors', worse sign | at most 2 % | 4.94 % | typical | 4.94 % | unmet, pending, model against extracted |
| model_short_gain (stretch): gain of each 50 ps step against the transistors' | at most 1 % | 7.28 % | fast | 2.77 to 7.28 | missed, model against extracted |
| asymmetry (stretch): transistors' two slopes apart, in % of 20 uA | at most 0.5 % | 2.09 % | fast, 0.7 V | 0.32 to 2.09 | missed, extracted |

The mismatch rows without samples show the systematic error of the replica loop alone. model_mismatch_typical and model_gain_between are held by short benches (model_static: the static table and the in-phase charge at typical; model_between: the two rows of the step table around 2.2 V and the comparison there), at which the planted faults of the model's path are aimed, so that a fault does not rerun the whole model bench; model_gain_typical is model_gain's figure at typical alone. The static model rows take the model's currents from steps beyond its step table, where its static current table carries the pulse, so they hold that table's interpolation; the step table is held by model_gain and model_step_charge. doc/datasheet.rst has the same figures with minimum, typical and maximum, the curves, the model's comparison and the figures that no row holds.

### Drawn blocks

| Block | Cell area | Wiring | drc, lvs, pex | Own row (project's) | Worst over the corners |
|---|---|---|---|---|---|
| op1 | 4475 um2 | 319.1 fF | passed | open-loop DC gain at 1.5 V, loaded as in core, at least 70 dB | 76.9 dB (fast) |
| core | 36956 um2 | 900 fF | passed | replica against main copies of source and sink at 1.5 V, at most 0.5 % | 0.0010 % (fast) |

The areas are from the CI run above, which also ran each block's own row. op1 has a dummy finger at each end of its matched rows since commit d21851e, and its wiring capacitance (319.1 fF) is from `signoff run signoff/op1.toml` at that commit.

Planted faults, each a patch under tests/faults/ that signoff applies to a copy, were all caught in that run:

| Patch | Slip | Caught by |
|---|---|---|
| op1_layout_swap.patch | gate taps of two input-pair fingers exchanged in layout/op1.tcl | lvs of op1 |
| core_layout_replica_drain.patch | one replica-sink finger tapped to the main sink's node in layout/core.tcl | lvs of core |
| core_circuit_replica_width.patch | replica sink written at a quarter of its width in netlist/core.spice | lvs of core |
| op1_circuit_port_order.patch | op1's subcircuit line with INP and INN exchanged, which lvs cannot see | row mismatch (188.8 % at fast) |
| core_replica_source_length.patch | replica source entered and drawn at 2 um instead of 2.5 um, which lvs matches | row model_mismatch_typical (24.8 %) |
| model_step_row.patch | the model's step table read from the lower row of each voltage interval at both ends of its interpolation in model/needlepump.sv | row model_gain_between (0.832 %) |

![core layout](doc/core_layout.png)

![op1 layout](doc/op1_layout.png)

The pictures are made by `make pictures` (layout/render.py) from the layouts that `make layout` builds.

## Blocks

| Block | File | Contents |
|---|---|---|
| pfd | netlist/pfd.spice | two static CMOS flip-flops with reset, a reset path that delays only the assertion of reset, two single-to-differential converters with cross-coupled alignment inverters |
| core | netlist/core.spice, layout/core.tcl | bias mirror and wide-swing cascode bias, main and replica branches, steering switches, Miller compensation of the replica loop with its switches, start-up clamp, EN switches; drawn with the mirror devices and the sources in common-centroid rows |
| op1 | netlist/op1.spice, layout/op1.tcl | complementary-input folded-cascode OTA, about 25 uA, closing the replica loop; drawn with its pairs common-centroid |
| op2 | netlist/op2.spice | the same topology at about 88 uA, with 2 pF on its output, as the buffer that holds DUMMY |
| needlepump | netlist/needlepump.spice | the top level with the estimated wire loads between blocks |
| lf | netlist/lf.spice | bench load: 40 pF in series with 10 kOhm, in parallel with 4 pF (cap_cmim and rppd) |
| model | model/needlepump.sv, model/loop.sv, model/charge_tb.sv, model/pull_tb.sv, model/wake_tb.sv | real-number model of pfd and pump, its behavioural PLL and its testbenches of charge per cycle, pull at 10 % frequency error and wake after EN; model/bench.py fits it from the transistor decks model/static.spice, model/steps.spice, model/blind.spice and model/wake.spice, runs it and compares it (model/fit.py, model/hdl.py) |

The benches in bench/ are plain ngspice decks. Besides the benches of the specification's rows, bench/enable.spice toggles EN while REF and FB run in phase, once through the bench driver and once with 20 ns edges straight at the pin, and holds the change of OUT across the toggle to 2 mV (the project's own row enable), bench/op1_gain.spice and bench/core_replica.spice hold the drawn blocks alone, and the stability bench runs the replica loop and op2 with the switches idle and with UP or DN held on the loop filter. REF and FB reach the PFD through the bench driver (bench/driver.spice) from a 50 Ohm source with 100 ps edges, and the drivers have their own supply. bench/measure.py computes each figure from what its deck writes, and tests/test_measure.py tests it. bench/dummy.spice, bench/slew.spice, bench/leak.spice and bench/acquire.spice give datasheet figures that no row holds, and run outside CI from bench/records.toml, which also holds the corners of `make pvt` and `make crossed`.

## Quick start

```
python3 -m pip install pytest klayout
make sim
make test
```

The first command installs the Python packages that the tests and the layout flow import (`.ci/run` does the same, and more, on a bare machine). `make sim` is the main job: it builds the layouts of core and op1 and simulates the whole circuit at the typical corner, printing the pull toward the faster clock at 10 % frequency error and the supply power. `make test` runs everything that CI runs: the tests of the project's own measurement, fitting and model code, the layouts, and `signoff run` on every configuration in signoff/. Only a configuration whose last line is `SIGNOFF PASS` is signed off.

## Tools

The project needs these tools of the machine image: ngspice 45, Magic 8.3 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13 and Verilator 5 for the model, GNU make, Python 3 with pytest and the klayout module (`.ci/run` installs pytest, and the klayout module where it is missing), and `signoff`, the sign-off command of this workplace. `signoff` runs the benches at the typical, slow and fast corners of the locked limits (signoff/needlepump.limits.toml, an exact copy of the locked file), with fixed-seed mismatch where a row asks for it, and holds each figure to its limit. For the drawn blocks (signoff/core.toml, signoff/op1.toml) it also runs the kit's DRC, netgen LVS and Magic's extraction. Each configuration ends with its own verdict, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending. `make test` prints the verdicts of op1 and core first and that of the whole circuit last. The curves of the datasheet need matplotlib (`make figures` only).

## Commands

| Command | What it does |
|---|---|
| `make sim` | the layouts, then the whole circuit at the typical corner: frequency detection (top) and supply power, with their figures |
| `make model` | the model bench at the typical corner, as CI runs it: block runs (the static currents, step runs at the rows of the step table around 0.8, 1.6 and 2.2 V and at those voltages, the blind windows and the pull), the fit, the model in Icarus and Verilator, the comparison with the transistors, and its figures; the fitted table is left in build/model/spec/model/typical/tables.txt, and each transistor run in build/transistor-runs/, from where a later bench that needs the same run copies it |
| `make layout` | builds core and op1 from their Magic scripts into build/layout/ |
| `make pictures` | doc/core_layout.png and doc/op1_layout.png from the built layouts |
| `make test` | everything CI runs |
| `make pvt` | outside CI: the rows mismatch, charge, gain, pm_op1 and pm_op2 at ss, 2.97 V, 100 C and ff, 3.63 V, -20 C, written up in doc/pvt_record.rst |
| `make crossed` | outside CI: each block's shortest bench at the crossings of the supply, temperature and passive ranges, written up in doc/crossed_record.rst |
| `make datasheet` | outside CI: the datasheet figures that no row holds, at the three corners, written up in doc/datasheet_record.rst |
| `make model-record` | outside CI: the model bench with its whole step table, compared at step sizes and voltages between the table's, with the pull and the wake, at the three corners, written up in doc/model_record.rst (started once and stopped before it finished, so that record does not exist yet) |
| `make figures RUN=DIR NAME="..."` | doc/electrical.rst and the datasheet curves from the signoff run in DIR (build/signoff/needlepump after `make test`) |

CI (`.ci/run`) checks the tools, installs pytest (and the klayout module if missing), calls `make test`, which runs the unit tests beside the three sign-off runs, and prints its own cost when it ends: a line `ci: N s of wall time, N CPU seconds (user, system)`, from bash's `times` over everything that it ran. The last CI run, of d0b7eed on a clean clone beside ../shared with an empty HOME (2026-12-21), ended green (op1 and core `SIGNOFF PASS`, the whole circuit `SIGNOFF OPEN` with only model_pull in signoff/pending, every planted fault caught, 286 unit tests passed) and printed 1,627 s (27.1 minutes) of wall time on 8 cores and 10,958 CPU seconds; it gave the same spec/values.csv as the run of 351d690 quoted above (10,724 CPU seconds, 25.4 minutes) and that of 19bcc4d (10,316 CPU seconds, 23.0 minutes). A run of 3964fda, which renames one variable of model/bench.py and changes the documents, ended the same way with the same spec/values.csv and printed 1,456 s (24.3 minutes) and 10,299 CPU seconds. The budget is 10,000 CPU seconds and 30 minutes, and 12,000 CPU seconds for any later work: the wall time and the 12,000 are held, the 10,000 is not, and stays open. CPU seconds follow the load of the host as well as the work: the earlier run of 20782b6, whose benches did more work, printed 9,921 CPU seconds and 22.9 minutes, and an enable run, unchanged since then but for its saved vectors, took 102 s of CPU there and 145 s in the run of d0b7eed. Before this cost work the run of eb56476 took 21,207 CPU seconds and 53.1 minutes. doc/design_notes.rst (CI cost) gives the cost of every bench and planted fault before and after, the settings of each deck with their figures, every row's worst figure in both runs, and what was tried and rejected.

## Behavioural model

model/needlepump.sv is a real-number SystemVerilog model of the PFD and pump for PLL simulations, in Icarus Verilog and Verilator. It takes the REF and FB edges, EN and the OUT voltage, and returns the pump current, its reset impulses and the charge per reference cycle. The charge of each pair of edges is the in-phase charge Q0(V) plus the excess charge dQ(D, V) of its phase step D, from a table fitted from step runs of the transistors; beyond the table's largest step the static currents, from 0 V to VDD, carry on. The PFD loses an edge that comes within its fitted blind window after a pair, and the first pairs after EN rises carry a fitted wake. The model bench, model/bench.py, fits the tables at each corner from the extracted blocks, runs its transistor decks as parallel processes of one thread each, and compares the model with step runs at voltages between the fit's (rows model_gain and model_step_charge) and, at typical, with bench/top.spice (row model_pull, unmet, because the model leaves out the current that the replica loop adds while OUT ramps). doc/datasheet.rst describes its equations, its table file, its fit, its comparison with the transistors, what it leaves out and how to put it in a PLL simulation. For example:

```
make model
iverilog -g2012 -I model -s loop -o build/loop.vvp model/needlepump.sv model/loop.sv
vvp -n build/loop.vvp +tables=build/model/spec/model/typical/tables.txt
```

runs the behavioural PLL of model/loop.sv (ideal VCO and divider, the bench's loop filter) for 2000 reference cycles and prints its static phase offset and lock time.

## Documents

doc/datasheet.rst is the reference manual: the design as built, pins, operating conditions, the electrical table of every row over the corners, curves, layout and the model. doc/design_notes.rst records each design failure with its cause and fix, and how the datasheet figures that no row holds are measured. doc/design_review.rst holds the findings of the reviews, with the row or run that covers each. doc/pvt_record.rst, doc/crossed_record.rst and doc/datasheet_record.rst are generated by bench/record.py from the runs outside CI, and quote signoff's own table and values of each run with its command, times and exit status.
