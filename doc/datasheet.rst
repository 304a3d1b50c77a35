needlepump datasheet
====================

needlepump is a tri-state phase-frequency detector and differential charge
pump for the clock-synthesis PLL of an optical-link transceiver. It is built
from IHP SG13G2 sg13_hv devices on one supply of 2.97 V to 3.63 V and works
from -20 C to 100 C. The pump delivers 20 uA, set by the bias input, into the
loop filter over 0.7 V to 2.3 V on its output. Its up and down currents are
matched by replica feedback, which holds the mismatch within 2 % over that
range at every corner for 0.81 mW at typical (extracted, CI run named
under Electrical characteristics).

Operation
---------

The PFD compares the rising edges of REF and FB. A rising REF edge sets UP, a
rising FB edge sets DN, and when both are set a reset pulse of about 0.5 ns
clears them together. The pump core steers a PMOS source current and a
cascoded NMOS sink current either to OUT or to the dummy node DUMMY, so both
currents flow all the time and only their direction changes. op2 buffers OUT
onto DUMMY, so a steered current sees the same voltage on either side of its
switch.

The sink is a copy of the bias input. The source cannot be a plain mirror,
because its current would then follow the output voltage through the output
conductance of both devices. A replica branch copies the source, its UP
switch, the sink and its DN switch, with both replica switches closed, into
the node N1. op1 holds N1 at the output voltage by driving the common gate GP
of both PMOS sources. At equilibrium the replica source carries exactly the
replica sink's current at the same drain voltage as the main pair, so the main
source carries the main sink's current at every output voltage.

Blocks
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Block
     - Files
     - Contents
   * - pfd
     - netlist/pfd.spice
     - Two static CMOS flip-flops with reset. The reset path delays only the
       assertion of reset and releases it as soon as either flip-flop output
       falls, so the blind window after a reset stays under 1 ns (0.87 ns at
       the slow corner, schematic). Two
       single-to-differential converters with cross-coupled inverters give
       UP, UPB, DN and DNB with aligned edges.
   * - core
     - netlist/core.spice, layout/core.tcl
     - Bias mirror and wide-swing cascode bias, main and replica branches,
       steering switches, Miller compensation of the replica loop with its
       switches, start-up clamp and the EN switches.
   * - op1
     - netlist/op1.spice, layout/op1.tcl
     - Complementary-input folded-cascode OTA at about 25 uA, which closes the
       replica loop over the whole output range.
   * - op2
     - netlist/op2.spice
     - The same topology at about 88 uA with 2 pF on its output, as the
       unity-gain buffer that holds DUMMY.
   * - needlepump
     - netlist/needlepump.spice
     - The top level, with estimated wire loads between the blocks.

core and op1 are drawn in Magic and simulated from their extracted layouts.
pfd and op2 stay schematic.

Replica loop compensation
~~~~~~~~~~~~~~~~~~~~~~~~~

GP carries the gates of both 100 um2 PMOS sources, about 0.7 pF, so the
second pole of the replica loop is near gm_p/(C_GP + C_N1). op1 reaches
96 uS to 139 uS of transconductance over its input range (scratch runs
of op1's schematic). Cc is 2.5 pF
(cap_cmim) from GP to N1, in series with Rz, 13.4 kOhm of rppd, which is about
1.7/gm_p at typical. Rz keeps the zero in the left half-plane at the fast
corner, where rppd is at its lowest and 1/gm_p at its highest. The worst
margin is met with UP held on the loop filter, not with the switches idle.

Output stage of op2
~~~~~~~~~~~~~~~~~~~

Whenever UP is held for whole reference periods (start-up from a discharged
filter, acquisition far from lock) the sink pulls the whole pump current out
of DUMMY. op2 therefore runs 26 uA tails and folding sources, about 88 uA from
VDD with its 5 uA bias, and holds DUMMY within 74 mV of OUT with a whole
pump current in either direction at every corner and every output voltage
from 0.7 V to 2.3 V (dummy bench, extracted, see Further figures).

Enable
~~~~~~

EN low holds the PFD in reset, turns off the pump and both amplifiers, and
leaves OUT at high impedance. Cc and Rz are cut off on both sides while
disabled: a PMOS switch (8 um by 0.4 um) ties the top plate of Cc to GP, and a
transmission gate (NMOS 4 um by 0.45 um, PMOS 8 um by 0.4 um) ties the far end
of Rz to N1. Both open as soon as EN falls, and so do the replica switches,
while a transmission gate parks N1 on OUT. All other shutdown switches (GP
pulled to VDD, the mirror gate line, the cascode and clamp bias) run from a
late enable, two long-channel inverters a few nanoseconds behind EN. When EN
falls, Cc and N1 are therefore cut off before GP rises and before the replica
source and sink turn off one after the other, and Cc keeps its voltage. When
EN rises, the switches close while GP is still at VDD, so N1 is kicked by up
to about 0.9 V (scratch runs of the schematic), and op1 settles the replica loop within the settling time
given below. The park is open by then, so the kick does not reach OUT.

EN must have edges of 20 ns or less. The row enable holds both a sharp edge
through the bench driver and 20 ns edges straight at the pin. The slow edge
moves OUT further while disabled (-16.5 mV against -12.9 mV at fast and
0.7 V, see Further figures), and leaves the change across the toggle within
the row. A slower edge lets the park and the compensation and replica
switches conduct together, and no run covers it.

Start-up clamp
~~~~~~~~~~~~~~

With the loop filter at 0 V the sink conducts nothing, so the replica loop
would copy zero into the source, and an op1 offset of one sign would park GP
at its top swing. A PMOS comparator with a 1.25 uA tail compares OUT with a
one-sixteenth copy of the sink stack's drain node (about 0.4 V). While OUT is
below it, GP is tied to a PMOS diode equal to the source on a 20 uA copy of
IBIAS, so the pump sources its full current. The clamp engages below 0.30 V to
0.33 V and releases above 0.35 V to 0.39 V over the corners (scratch runs of
the schematic, ss and ff at both temperature ends included), with hysteresis
from a detector load that is dropped while the clamp is on. The comparator
input is a gate, so nothing is drawn from OUT.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - REF
     - input
     - Reference clock, 50 MHz, CMOS levels.
   * - FB
     - input
     - Divided VCO clock, same levels.
   * - EN
     - input
     - Enable, active high, CMOS levels with edges of 20 ns or less.
   * - IBIAS
     - input
     - 20 uA sourced into the pin, taken by a diode-connected NMOS.
   * - OUT
     - output
     - Pump output to the loop filter, 0.7 V to 2.3 V.
   * - VDD, VSS
     - supply
     - 2.97 V to 3.63 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Supply VDD
     - 2.97
     - 3.3
     - 3.63
     - V
   * - Temperature
     - -20
     - 27
     - 100
     - C
   * - Bias current into IBIAS
     -
     - 20
     -
     - uA
   * - Reference frequency
     -
     - 50
     -
     - MHz
   * - Output voltage range
     - 0.7
     -
     - 2.3
     - V
   * - EN rise and fall time
     -
     -
     - 20
     - ns

The benches load OUT with a second-order filter of cap_cmim and rppd (netlist/lf.spice):
40 pF in series with 10 kOhm, in parallel with 4 pF. REF, FB and EN reach the
IP through two sg13_hv inverters from a 50 Ohm source with 100 ps edges.

Measurement conditions
----------------------

Every figure comes from a plain ngspice deck in bench/, except the model's,
which come from the command bench model/bench.py. bench/measure.py computes
each figure from what its deck writes.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Circuit and figure
   * - top
     - Whole circuit on the loop filter at 1.5 V. FB runs at 46/51 and then at
       56/51 of the REF frequency. About one beat is dropped after each
       change, and the current into the filter is averaged over 51 REF
       cycles, one whole period of the edge pattern. The ideal tri-state PFD
       gives 0.549 Icp with FB slow and 0.545 Icp with FB fast.
   * - startup
     - Whole circuit, filter discharged to 0 V, REF running and FB low. Time
       from EN rising until OUT crosses 0.7 V.
   * - mismatch
     - core, op1 and op2 with the switches held static, OUT swept from 0.5 V
       to 2.5 V in 50 mV steps.
   * - charge
     - Whole circuit on the filter, REF and FB in phase. Net charge per cycle
       over four cycles after ten, at a relative tolerance of 1e-5, because
       Gear integration at the default tolerance biases the integral by about
       0.2 fC a cycle.
   * - slope
     - As charge, with FB delayed by -1000 ps to 1000 ps. Each step is
       isolated by in-phase cycles, and each sign is fitted through zero
       against the in-phase charge.
   * - stability
     - core, op1 and op2, double injection at op1's input and op2's
       inverting input from 1 mHz to 1 GHz, with the switches idle and OUT
       forced, and with UP or DN held and OUT on the filter.
   * - power
     - Whole circuit at 1.5 V, REF and FB in phase at 50 MHz. Mean power from
       the IP's own supply over ten cycles, the 20 uA reference included.
   * - enable
     - Whole circuit on the filter, REF and FB in phase. EN low for 0.5 us and
       high again, once through the bench driver and once with 20 ns edges
       straight at the pin. Change of OUT across the toggle, settling time
       and peak excursion.
   * - model
     - Block runs, fit, and the model in Icarus and Verilator against step
       runs that the fit does not use, and at typical against bench/top.spice,
       as described under Behavioural model.

Every bench runs with Gear integration and a 1 TOhm shunt on every node
(3.6 pA at most). With the trapezoidal method the pump current alternates by
about 1.4 % from one time step to the next, and without the shunt the
operating point at the slow corner with OUT at 0.7 V fails, because nodes
between two off transistors have no DC path when cold.

Electrical characteristics
--------------------------

Every row of the specification and the project's own rows, over the typical
(tt, 3.3 V, 27 C), slow (ss, 2.97 V, -20 C, wcs passives) and fast (ff,
3.63 V, 100 C, bcs passives) corners. Extracted means that core and op1 are
simulated from their extracted layouts (with Magic's wiring capacitance) and
pfd and op2 from their schematics. Model rows come from the SystemVerilog
model with tables fitted at the same corner from the extracted blocks.
Typical is the figure at the typical corner, at 1.5 V where a row runs at
several output voltages, and the mean where a row is a statistic of mismatch
samples or holds every sample.

.. include:: electrical.rst

The table is generated by ``doc/figures.py electrical`` from the CI run of
commit 351d690 (``.ci/run`` in a clean clone, 2026-12-21). That run ended
SIGNOFF PASS on signoff/core.toml and signoff/op1.toml, and SIGNOFF OPEN on
signoff/needlepump.toml, whose only unmet row, model_pull, is listed in
signoff/pending. signoff's own table calls each row met on the schematic,
because pfd and op2 take part as schematics. The rows without mismatch
samples give the systematic mismatch of the replica loop alone, which is
about 0.0001 %.

.. image:: mismatch_vs_out.png

.. image:: charge_vs_step.png

.. image:: pm_vs_out.png

The three curves are made by ``doc/figures.py curves`` from the same run. The
mismatch curves are the transistors' static sweep (every 50 mV) and the
model's mismatch taken from the charge per cycle that it returns at FB delays
of 2 ns and 3 ns of both signs, beyond its step table, where its static
current table carries the pulse (so the model's points show that table's
interpolation). The charge curve is the excess of each phase step's
window over the in-phase charge, at 1.5 V. The phase margins are the worst of
three switch states at each output voltage.

Further figures
---------------

These figures are held to no row. Those of the dummy, slew, leak and acquire
benches come from the runs of ``make datasheet`` (doc/datasheet_record.rst,
commit 2aee0e8), and the enable figures with EN through the bench driver from
the enable bench of the CI run named above. Those with 20 ns EN edges at the
pin are from ``signoff sim signoff/needlepump.toml enable --corner CORNER``
at commit 1f593e9, one corner at a time. All are of the
extracted core and op1, at the typical, slow and fast corners, and at 0.7 V,
1.5 V and 2.3 V where the bench runs at several output voltages. Their
definitions are in design_notes.rst.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 8

   * - Figure
     - Typical
     - Slow
     - Fast
     - Unit
   * - DUMMY error with a whole pump current in DUMMY, UP held, worst over
       0.7 V to 2.3 V (``dummy.error_up_mv``)
     - 54.9
     - 73.6
     - 63.6
     - mV
   * - The same with DN held (``dummy.error_dn_mv``)
     - 49.1
     - 70.9
     - 52.3
     - mV
   * - Least saturation margin of the main cascode over both sweeps
       (``dummy.cascode_margin_mv``)
     - 72.2
     - 88.9
     - 3.4
     - mV
   * - Source current while OUT slews up at about 0.45 V/us, at 1.5 V
       (``slew.up_ua``)
     - 20.95
     - 20.87
     - 21.06
     - uA
   * - Sink current while OUT slews down, at 1.5 V (``slew.dn_ua``)
     - 19.67
     - 19.60
     - 19.76
     - uA
   * - Worst slewing current against the static one, 0.7 V, 1.5 V and
       2.3 V (``slew.error_pct``)
     - 6.7
     - 7.5
     - 6.5
     - %
   * - Worst lag of N1 behind OUT while slewing (``slew.n1_lag_mv``)
     - 12.1
     - 15.6
     - 12.5
     - mV
   * - Leakage into OUT while disabled at 0.7 V, 1.5 V, 2.3 V
       (``leak.out_na``)
     - see below
     - see below
     - 0.067, 0.039, 0.027
     - nA
   * - Largest extra charge of the first ten in-phase cycles after UP was
       held for 20 cycles, 0.7 V to 2.3 V (``acquire.first_fc``)
     - 23.2 to 29.8
     - 24.5 to 32.7
     - 23.5 to 29.9
     - fC
   * - Time until DUMMY is back within 1 mV of OUT (``acquire.recover_ns``)
     - 146 to 165
     - 205 to 306
     - 149 to 185
     - ns
   * - The same after DN was held (``acquire.first_dn_fc``)
     - -30.9 to -23.3
     - -30.6 to -25.5
     - -32.0 to -24.7
     - fC
   * - Recovery after DN was held (``acquire.recover_dn_ns``)
     - 165 to 206
     - 205 to 250
     - 145 to 167
     - ns
   * - Settling after EN rises, worst over 0.7 V to 2.3 V
       (``enable.settle_us``)
     - 0.34
     - 0.40
     - 0.30
     - us
   * - Peak excursion of OUT while disabled, EN through the bench driver,
       worst over 0.7 V to 2.3 V (``enable.peak_mv``, en_pin=0)
     - -10.8
     - -9.1
     - -12.9
     - mV
   * - The same with 20 ns EN edges at the pin (en_pin=1)
     - -14.2
     - -11.5
     - -16.5
     - mV
   * - Change of OUT across an EN toggle, 0.7 V to 2.3 V (``enable.step_mv``,
       the project's row enable), EN through the bench driver
     - -0.74 to -0.20
     - -0.57 to 0.13
     - -0.94 to -0.46
     - mV
   * - The same with 20 ns EN edges at the pin (en_pin=1)
     - -0.69 to 0.40
     - -0.58 to 0.79
     - -0.79 to -0.02
     - mV

While UP or DN is held for whole reference periods, as in acquisition, op2
lets DUMMY sit 50 mV to 75 mV away from OUT, because a folded cascode cannot
source or sink a whole pump current without that much input error. At the
fast corner and 0.7 V this leaves the main cascode only 3.4 mV in saturation,
and at ss, 2.97 V, 100 C it leaves saturation by 38 mV (one scratch run of
the dummy bench at the corner slow_hot of bench/records.toml). The
first in-phase pulses after such a period carry 23 fC to 33 fC more than in
lock while DUMMY recovers, which a PLL sees as about 1.5 ns of phase error
for a few cycles. In lock the DUMMY error stays under 0.2 mV (review finding F4, schematic). While OUT slews,
the replica loop lets the source run up to 7.5 % high, because the
compensation capacitor's current reaches GP through N1. Both effects occur
only during acquisition.

The leakage into OUT while disabled is device leakage only at the fast
corner. At typical and slow the figure follows the simulator's node shunts,
because DUMMY floats while disabled, and only shows that the leakage is below
a few tenths of a nanoampere there. At the fast corner 67 pA moves OUT by
1.5 mV per millisecond on the bench filter.

Corners outside CI
------------------

CI runs the three corners of the table above. Two more sets of runs are made
outside CI by make targets, on the extracted core and op1 and without
mismatch samples, and are written up by bench/record.py, which quotes
signoff's own table and values of each run.

``make pvt`` runs the rows mismatch, charge, gain, pm_op1 and pm_op2 at ss,
2.97 V, 100 C (slow_hot, where the sink has the least headroom at 0.7 V and the
PFD is slowest) and at ff, 3.63 V, -20 C (fast_cold). signoff's table calls
every row met there (doc/pvt_record.rst, runs of commit e4ca8e4). The
tightest figures are a gain of 19.15 uA at fast_cold and 2.3 V, and a phase
margin of op2 of 63.1 degrees at fast_cold and 2.3 V.

``make crossed`` runs each block's shortest bench (op1_gain, core_replica,
mismatch, stability, startup, and charge at 1.5 V) at the crossings of the
supply, temperature and passive ranges: ff at 2.97 V and 100 C, ss at 3.63 V
and -20 C, ss with bcs passives, ff with wcs passives, and the two corners of
``make pvt``. Every run completed, and signoff's table calls every row met
(doc/crossed_record.rst, runs of commit 8c4cefe). The tightest figures are at
ff, 2.97 V, 100 C: a phase margin of op2 of 60.2 degrees at 0.7 V with UP
held, and of the replica loop of 65.3 degrees at 1.5 V. Start-up takes at
most 1.68 us (ss, 3.63 V, -20 C), and op1's gain is at least 76.9 dB (ff with
wcs passives).

Both sets of runs were made with op1's dummy fingers in place.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Cell
     - Area
     - Matching
   * - core
     - 36956 um2
     - The NMOS mirror devices (reference, main sink, replica sink, bias
       outputs, clamp sink) are 6 um fingers in one common-centroid row with
       dummies at both ends. The main and replica PMOS sources are
       interleaved about the centre of their row, with the clamp diode
       outside them, and the cascodes follow the same order. Cc and Rz sit
       above the NMOS column, with empty lanes between GP, N1 and OUT. The
       wiring couples 4.5 fF from the GP side of Rz to its N1 side, around
       Rz: GP to rz_end 3.21 fF, GP to N1 0.91 fF, cc_top to N1 0.31 fF and
       cc_top to rz_end 0.11 fF (extracted core of the typical corner,
       ``signoff sim signoff/needlepump.toml slope --corner typical``).
       cc_top is the node between the compensation switch at GP and Cc,
       and rz_end the end of Rz at the switch pair to N1.
   * - op1
     - 4475 um2
     - The input pairs, folding sources, sinks and cascodes are placed in
       ABBA order, in rows inside guard rings. Each of these rows ends in a
       dummy finger on both sides, tied to the row's well (tailp for the
       PMOS input pair).

Each cell is built by one Magic Tcl script (``make layout``) from the kit's
device generators, in rows of one-finger devices in guard rings. Both pass the
kit's DRC and netgen LVS in CI. The pictures are made by ``make pictures``.
op1's area and its 319.1 fF of extracted wiring capacitance are from
``signoff run signoff/op1.toml`` at commit d21851e, which passed.

.. image:: core_layout.png

.. image:: op1_layout.png

Behavioural model
-----------------

model/needlepump.sv is a real-number SystemVerilog model for PLL simulations.
It runs unchanged in Icarus Verilog (``-g2012``) and in Verilator
(``--binary --timing --sched-zero-delay``), with a time precision of 1 fs.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Port
     - Direction
     - Type
     - Description
   * - REF, FB, EN
     - input
     - logic
     - As the pins.
   * - vout
     - input
     - real
     - OUT voltage in V, read at each event.
   * - iout
     - output
     - real
     - Current into OUT in A, constant between events.
   * - qimpulse
     - output
     - real
     - Running total of the reset impulses into OUT in C.
   * - qcycle
     - output
     - real
     - Net charge into OUT between the last two rising REF edges, in C.
   * - up, dn
     - output
     - logic
     - PFD state.

The PFD is a tri-state machine. A rising REF edge sets up and a rising FB edge
sets dn while EN is high. A pair starts with the first of the two edges and is
complete at the second, and both flags clear together the fitted reset pulse
W after the second edge. A REF edge that comes less than BREF after the
second edge of a pair, and an FB edge less than BFB after it, is lost, as in
the transistors, whose flip-flops are held in reset for longer than the
overlap of UP and DN lasts. Between events the pump delivers

    iout = Iup(V) up - Idn(V) dn

with Iup and Idn interpolated linearly in V = vout from the static table,
which runs from 0 V to VDD. At each reset the model adds an impulse that
makes the charge of the pair exactly

    Q(pair) = Q0(V) + dQ(D, V) + w_k(V)

where D is the FB edge time less the REF edge time of the pair and V is vout
at the reset. Q0(V) is the transistors' net charge per cycle with REF and FB
in phase (charge sharing, injection and the reset overlap). dQ(D, V) is the
excess charge of a phase step over Q0, interpolated linearly in D through
the table's steps and the point (0, 0), and in V between the table's rows.
Beyond the table's largest step the static currents carry on, so that
dQ(D, V) = dQ(Dmax, V) + Iup(V) (D - Dmax) for a longer late FB, and the same
with Idn for an early one. w_k(V) is the wake: the excess charge of the k-th
pair after EN rises, for the first pairs that the table holds, and nothing
after them or in a run that starts enabled. EN low clears both flags and
drops a pair in progress without an impulse.

The table file is plain numbers in SI units::

    W
    BREF BFB
    NI
    v iup idn            (NI lines from 0 V to VDD, v ascending)
    NQ
    v q0                 (NQ lines, v ascending)
    NS ND
    d_1 ... d_ND         (phase steps, ascending, none zero, both signs)
    v dq_1 ... dq_ND     (NS lines, v ascending)
    NE NK                (0 0 for no wake table)
    v w_1 ... w_NK       (NE lines, v ascending)

The model stops with a message that names the file and the entry when an
entry is missing, not a number or out of order.

Fitting
~~~~~~~

The model bench (model/bench.py) fits the tables at each corner from the
extracted blocks, and runs its transistor runs as parallel ngspice processes
of one thread each. Its first run starts at once and each further one only
while the machine has a core that nothing else runs on, so that the bench
never runs more processes than the machine has cores. Each transistor run is
kept in build/transistor-runs/ under a name made from ngspice's version, its
start-up file and the deck with the contents of every file that it includes,
down to the kit's models; a later bench or planted fault that needs the same
run copies its files instead of running it again, so the short benches and
a fault of the model alone rerun no transistors that the whole bench ran:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Table
     - Transistor runs
   * - Iup, Idn
     - core, op1 and op2 with the switches held, OUT swept down from VDD to
       0.5 V by DC, and below 0.5 V by a transient down to 0 V and back up at
       0.05 V/us, read on the way up. The start-up clamp has two states
       there, and the way up is the one that a loop rising from a discharged
       filter meets.
   * - W, Q0, dQ
     - the whole circuit on the loop filter, one step run at each row of the
       table: in CI the rows on either side of each comparison voltage
       (0.7, 0.9, 1.5, 1.7, 2.1 and 2.3 V), in ``make model-record`` every
       0.2 V from 0.7 V to 2.3 V. Each run has a cycle to settle and two in-phase reference cycles,
       then steps of -50 ps and +50 ps, each with one cycle for its tail,
       and -1 ns and +1 ns, each after an in-phase reference cycle and with
       two cycles for its tail (20 ps to 1 ns of both signs in ``make
       model-record``, with a reference cycle before every step of 100 ps or
       more). Q0 is the mean of the reference cycles, and
       each step's excess is its window's charge less that many times Q0.
       The in-phase charge of single cycles scatters by about 0.03 fC, which
       a three-cycle window would triple if one reference cycle were taken.
       The charge of a long step falls by about 0.5 fC between 1.3 V and
       1.8 V, where op1 hands over from one input pair to the other, and
       bends near both ends of the range.
   * - BREF, BFB
     - a bisection, to 46 ps, of the delay after a completed pair at which
       an edge of the first input is taken again. CI searches them at
       typical alone, where it runs the pull, the one comparison in which
       an edge comes within them; at slow and fast its tables hold 0 ns.
   * - w_k
     - ``make model-record`` only: the charge of the
       first 30 cycles after EN rises with REF and FB in phase, at 0.7 V,
       1.5 V and 2.3 V, less the settled charge of the same run.

The step and wake runs use a relative tolerance of 1e-4, twice the default
truncation tolerance (trtol 14) and a 200 ps step limit, which read each
cycle's charge about 0.03 fC lower than reltol 1e-5 and 50 ps, alike in
every cycle; a step's excess over the in-phase charge stays within 0.06 fC
of those settings.

Comparison with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In CI the model bench fits the table above at each corner and compares the
model with step runs of the transistors at 0.8 V, 1.6 V and 2.2 V, between
the table's rows, with the steps of the table. Each figure is the worse of
Icarus and Verilator, which returned the same charges to the last digit
printed (``model.simulators_fc`` = 0). At typical the bench also runs
bench/top.spice on the same netlist and the model's testbench
model/pull_tb.sv with the same edges, filter and windows. The figures below
are from the CI run of commit 351d690 (model against extracted). In the CI
run of 5bf9cb0, before the cost work, the first two rows read 0.321 % and
0.0637 fC at typical, 0.441 % and 0.0861 fC at slow and 0.27 % and
0.0521 fC at fast; both the fit's and the comparison's transistor runs have
since taken twice the default truncation tolerance, and the slow and fast
tables no longer carry blind windows.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Slope of each sign against the transistors', worse sign, in % of
       20 uA (row model_gain)
     - 0.141
     - 0.197
     - 0.417
     - 0.5
   * - Excess charge of one step against the transistors', worst, fC (row
       model_step_charge)
     - 0.0354
     - 0.0402
     - 0.0828
     - 0.2
   * - Gain of each 50 ps step against the transistors', worst, in % of
       20 uA (stretch row model_short_gain)
     - 3.54
     - 2.77
     - 7.28
     - 1, stretch
   * - In-phase charge against the transistors' at the comparison voltages,
       worst, fC (``model.q0_fc``)
     - 0.0505
     - 0.0211
     - 0.0622
     -
   * - Static mismatch curve against the extracted one, pp (row
       model_agreement)
     - 7.7e-07
     - 9.4e-07
     - 9.1e-06
     - 0.5
   * - Reset pulse W, ns
     - 0.473
     - 0.546
     - 0.453
     -
   * - Blind windows BREF and BFB, ns
     - 0.79, 0.79
     - not searched in CI
     - not searched in CI
     -
   * - Static phase offset of model/loop.sv, ps (stretch row spo)
     - 9.81
     - -0.23
     - 14.3
     -

At typical the transistors pull 10.78 uA toward REF with FB slow and
9.789 uA toward FB with FB fast, and the model 10.25 uA and 9.895 uA,
so row model_pull reads 4.94 % against its 2 % and is listed as unmet in
signoff/pending. The FB-fast side is within 1.1 %, since the blind windows
are fitted; the FB-slow side lacks the current that the replica loop adds
while OUT ramps (below).

The 50 ps steps miss the stretch row because the transistors' charge of a
50 ps step moves by about 0.05 fC between neighbouring rows of the table,
5 % of its 1 fC, while the long steps set the slope. The transistors' own
slopes of the two signs differ by up to 2.09 % of 20 uA (fast, 0.7 V,
stretch row asymmetry), which the model's step table carries.

``make model-record`` fits the whole table (steps of 20 ps to 1 ns of both
signs, every 0.2 V) and compares it with transistor steps of 30 ps to
750 ps, between the table's, at 0.8 V, 1.2 V, 1.6 V and 2.2 V, with the pull
at every corner and the wake at 1.1 V and 1.9 V. Its figures are in
doc/model_record.rst once it has run to the end. It was started once
for this datasheet and stopped before it finished, so neither the whole
table's comparison nor the pull at slow and fast, nor the wake, is given
here.

The model is 3613 to 3832 times faster than the transistor netlist per
reference cycle in Icarus and 102249 to 107310 times in Verilator (a step run
at 1.5 V at the step runs' settings, reltol 1e-4, trtol 14 and a 200 ps step
limit, against the model's loop with its loading, over the three corners of
the CI run; the run of 5bf9cb0, whose step runs took the default truncation
tolerance, gave 10152 to 11103 and 141550 to 414620). Verilator first builds each testbench, in about
20 s of CPU, once for each set of sources: the build is kept in
build/verilator/ under a name made from Verilator's version and settings,
the top module and the contents of the sources and their includes, and every
later bench or test with the same sources runs it.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

The model holds the currents, charges and timing that the tables give, and
nothing that depends on the history of OUT or of the pulses:

- The current that the replica loop adds while OUT ramps. N1 lags OUT, and
  the source delivers more than its static current: 6.5 % to 7.5 % with UP
  held and OUT ramping at about 0.45 V/us (``slew.error_pct``), and up to
  14 % in the first 340 ns of the top bench with FB slow (typical). The
  model's pull toward REF at 10 % frequency error is therefore about 5 %
  low, and row model_pull is unmet and listed in signoff/pending. A term
  for it was tried and taken out (design_notes.rst, Pull with FB slow,
  three attempts).
- The recovery of DUMMY after UP or DN was held for whole periods: the
  first pulses after acquisition carry 23 fC to 33 fC more than in lock
  (``acquire.first_fc``).
- Steps longer than the table's 1 ns take the static currents for the rest
  of the pulse, so the charge of a long pulse lacks the dynamic part that
  the two items above describe.
- Device mismatch: the tables are fitted from the extracted blocks without
  mismatch samples, so the model's mismatch is the systematic one (about
  0.0001 %), not the spread of row mismatch_mc.
- The wake table only comes with ``make model-record``; the tables of CI
  and of ``make model`` have none.
- Noise, and supply or temperature between the corners.

Use in a PLL simulation
~~~~~~~~~~~~~~~~~~~~~~~

model/loop.sv is the behavioural PLL of the model bench: a 50 MHz reference,
the model, the bench's loop filter integrated exactly between events, an
ideal VCO of 500 MHz/V at 20 times the reference and a divide-by-20. It starts
0.3 V below the lock point, runs 2000 reference cycles (40 us) and prints the
static phase offset (the mean FB edge time minus REF edge time over the last
200 cycles, row spo) and the lock time (the last REF edge at which the phase
error was more than 10 ps from that offset).

To drop the model into a PLL simulation, instantiate it with the loop's own
filter, VCO and divider, and pass it a table file of the corner wanted::

    needlepump pump (
      .REF(ref_clock), .FB(divided), .EN(enable), .vout(v_control),
      .iout(pump_current), .qimpulse(pump_impulses), .qcycle(charge_per_cycle),
      .up(), .dn()
    );

A filter integrates iout over each interval between changes, and adds the
change of qimpulse as a step of charge. Run it with the table as a plusarg::

    make model
    iverilog -g2012 -I model -s loop -o loop.vvp model/needlepump.sv model/loop.sv
    vvp -n loop.vvp +tables=build/model/spec/model/typical/tables.txt

``make model`` runs the model bench at the typical corner, as CI does, and
writes that table. ``make model-record`` writes the whole table, with the
wake, for each corner
(build/model-record/model_full-CORNER/spec/model_full/CORNER/tables.txt).
