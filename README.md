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

Figures from the CI run of commit ca67f90 (`.ci/run` in a clean clone, 2026-12-20), taken from the run's spec/table.md. core and op1 are simulated from their extracted layouts (wiring capacitance from Magic), and pfd and op2 from their schematics, which the specification keeps schematic. So every row below is of the extracted core and op1. The model is not built yet.

RESULTS_TABLE

The mismatch rows without samples show the systematic error of the replica loop alone. signoff/pending lists what is still open: the model and its row, the planted fault that moves a figure of the model, the PVT record outside CI, and the datasheet.

### Drawn blocks

| Block | Cell area | Wiring | drc, lvs, pex | Own row (project's) | Worst over the corners |
|---|---|---|---|---|---|
| op1 | 4055 um2 | 291.5 fF | passed | open-loop DC gain at 1.5 V, loaded as in core, at least 70 dB | 76.9 dB (fast) |
| core | 36956 um2 | 900 fF | passed | replica against main copies of source and sink at 1.5 V, at most 0.5 % | 0.0010 % (fast) |

Planted faults, each a patch under tests/faults/ that signoff applies to a copy, were all caught in that run:

| Patch | Slip | Caught by |
|---|---|---|
| op1_layout_swap.patch | gate taps of two input-pair fingers exchanged in layout/op1.tcl | lvs of op1 |
| core_layout_replica_drain.patch | one replica-sink finger tapped to the main sink's node in layout/core.tcl | lvs of core |
| core_circuit_replica_width.patch | replica sink written at a quarter of its width in netlist/core.spice | lvs of core |
| op1_circuit_port_order.patch | op1's subcircuit line with INP and INN exchanged, which lvs cannot see | row mismatch |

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

The benches in bench/ are plain ngspice decks. Besides the benches of the specification's rows, bench/enable.spice toggles EN while REF and FB run in phase and holds the change of OUT across the toggle to 2 mV (the project's own row enable), bench/op1_gain.spice and bench/core_replica.spice hold the drawn blocks alone, and the stability bench runs the replica loop and op2 with the switches idle and with UP or DN held on the loop filter. REF and FB reach the PFD through the bench driver (bench/driver.spice) from a 50 Ohm source with 100 ps edges, and the drivers have their own supply. bench/measure.py computes each figure from what its deck writes, and tests/test_measure.py tests it.

## Tools

The project needs these tools of the machine image: ngspice 45, Magic 8.3 with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3 with pytest and the klayout module (`.ci/run` installs either where it is missing), and `signoff`, the sign-off command of this workplace. `signoff` runs the benches at the typical, slow and fast corners of the locked limits (signoff/needlepump.limits.toml, an exact copy of the locked file), with fixed-seed mismatch where a row asks for it, and holds each figure to its limit. For the drawn blocks (signoff/core.toml, signoff/op1.toml) it also runs the kit's DRC, netgen LVS and Magic's extraction. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at the typical corner: frequency detection (top) and supply power, with their figures |
| `make layout` | builds core and op1 from their Magic scripts into build/layout/ |
| `make pictures` | doc/core_layout.png and doc/op1_layout.png from the built layouts |
| `make test` | everything CI runs: the tests of the measurement code, the layouts, then `signoff run` on signoff/op1.toml, signoff/core.toml and signoff/needlepump.toml, each whole |

CI (`.ci/run`) checks the tools, installs pytest (and the klayout module if missing) and calls `make test`. CI_TIME_SENTENCE

## Documents

doc/design_review.rst holds the findings of the reviews of the plan, of the first transistor cut and of the later changes, with the row or run that covers each. doc/plan_changes.rst lists where the circuit departs from the plan. doc/design_notes.rst records each design failure met so far, with its cause and fix, and how the datasheet figures that no row holds are to be measured.
