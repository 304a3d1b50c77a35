Design notes
============

Each entry is a design failure met while needlepump was brought up, with its
cause and its fix. Runs are of the schematic unless they are called
extracted, in which case core and op1 come from their drawn layouts. Scratch
runs are single decks of one block with the corner's models. Project runs are
``signoff sim signoff/needlepump.toml BENCH --corner CORNER``.

Phase-frequency detector
------------------------

Reset pulse too long
   The first reset pulse was 1.08 ns (scratch run, in phase, typical). Cause:
   reset passed through an extra inverter and two long-channel delay
   inverters. Fix: the slave stage is gated by reset directly, and the
   delayed copy comes from a weaker duplicate NAND. The pulse is now 0.47 ns
   at typical and 0.54 ns at slow.

Re-triggered flip-flop
   With NAND and NOR reset in a master-slave flip-flop, releasing reset on
   the falling output could come before the master was cleared, which fired
   the flip-flop again. Fix: reset clears the arm latch in one gate, three
   gates ahead of the release.

Phase-step error from the reset NAND
   The UP minus DN width differed from the phase step by +31 ps and -7 ps
   (scratch run, steps of 100 ps and 1 ns). Cause: the reset NAND loaded the
   two flip-flop outputs differently depending on which edge came last. Fix:
   a separate copy of each output gate drives the reset logic. The error is
   now 5 ps or less.

Converter skew
   UP lagged UPB by 20 ps. Cause: the first stage of the true path was too
   weak. Fix: widened to 1.2 um and 0.6 um. The skew is now 7 ps or less.

Pump core
---------

Clamp stuck at the operating point
   The first start-up clamp had an inverter on a weakly pulled node, and the
   DC sweeps of the mismatch bench found a wrong operating point and failed.
   Fix: a comparator whose output rests low with no current, a 10 uA load on
   the next stage that flows only while clamping, and no floating node.

Clamp current into OUT
   A clamp that sensed OUT at a source pushed up to 0.1 uA into OUT near
   0.5 V, a 0.9 % error. Fix: a PMOS comparator whose OUT input is a gate.

Zero-current state of the clamp reference
   Feeding the sink-drain copy from the cascode bias branch allowed a state
   in which neither carried current. Fix: the copy's drain goes to VDD.

Clamp logic level
   The comparator output reaches only about 1.6 V, too low to switch a CMOS
   inverter at 3.63 V. Fix: it drives an NMOS against a current load.

Replica loop margin at the fast corner
   With Cc of 2 pF the replica loop had 60 degrees at the fast corner
   (project stability bench). Cause: op1 reaches 96 uS to 139 uS, not the
   190 uS of the plan. Fix: Cc of 2.5 pF, which gives 68.9 degrees.

Slow settling after enable
   After EN rose, N1 had to slew back from a rail, which took up to 1.2 us.
   Fix: N1 is parked on OUT through a transmission gate while EN is low. The
   worst case is now about 0.8 us.

Charge into OUT when EN fell
   With N1 parked on OUT while disabled, GP rising to VDD at the falling edge
   of EN pushed the charge of Cc through Rz and the park gate into OUT:
   2.2 pC, a step of 53 mV on the bench filter, 156 mV to 170 mV of peak
   excursion, and nothing returned when EN rose again (enable bench and a
   scratch toggle deck, typical, 0.7 V to 2.3 V). Cause: the compensation
   path stayed closed while GP moved. Fix: a switch in series with Cc that
   opens with EN, while GP's pull-up and the bias switches run from a late
   enable two inverters behind. The enable bench then read -0.03 mV to
   -0.22 mV at typical.

Shutdown order behind the compensation switch
   The first compensation switch was a transmission gate between Rz and N1.
   A fresh review of that change (design_review.rst, E1 to E5) showed that
   the replica source and sink still turned off one after the other while
   N1 was parked on OUT, so the sink drew 20 fC to 45 fC from OUT at each
   falling edge, and that the node between Cc and Rz floated up to
   OUT + Vsg, above VDD at the slow corner with OUT at 2.3 V, where it leaked
   through the gate and the park into OUT. Fix: the replica switches open
   with EN, from a fast inverter, and a PMOS switch on the GP side of Cc
   keeps the floating plate inside the rails. A second review (G1 to G3)
   then showed that the open GP switch leaks about 210 pA into the plate at
   the fast corner, and with Rz tied to N1 that current reached OUT through
   Cc and the park: 4.9 mV/ms on the bench filter, against 0.7 mV/ms for the
   rest of the leakage. Fix: Rz is cut off from N1 by a transmission gate as
   well, so the floating pair drifts without a path to OUT. Its own charge
   injection at the edges of EN moves OUT by up to 13 mV for a few tens of
   nanoseconds while disabled, mostly on C2. Across the toggle the enable
   bench read -1.25 mV to -0.09 mV with both switches against -0.74 mV to
   -0.04 mV with the GP switch alone (extracted, 1 us disable). With the
   bench shortened to a 0.5 us disable it reads -0.94 mV to +0.13 mV (CI
   run named in the README).

Replica loop margin with UP held on the loop filter
   The stability bench now also runs with UP or DN held and OUT on the loop
   filter. With the source steered to OUT, GP reaches op1's inverting input
   through the main source and OUT as well, which subtracts from the replica
   path near the crossover and adds lag. At the fast corner the margin was
   54.5 to 55.8 degrees with the netlists of the first cut, and 57.3 degrees
   after the compensation switch. The drawn core and op1 took 5.6 degrees
   more: 51.7 degrees at 1.9 V (extracted, scratch copy of the configuration
   with both layouts). Cause: Rz of 12 kOhm sets the zero too high for the
   inner path. A larger Cc did not help (58.7 degrees at 3 pF and 12 kOhm,
   47.9 degrees at 3 pF and 10 kOhm, schematic, fast). Fix: more
   resistance between GP and N1. Rz of 14 kOhm with the GP switch alone gave
   64.0 degrees at the fast corner and 73.4 degrees at the slow corner
   (extracted, 0.7 V to 2.3 V). With the second switch at N1, Rz is
   13.4 kOhm, which gives 62.6 degrees at the fast corner and 63.6 degrees
   at the slow corner (extracted). The resistance cannot grow much further,
   because at the slow corner, where op1's transconductance is highest, the
   loop gain flattens near unity once Rz and the switches approach
   1/gm1 + 1/gm_p: 15 kOhm and one switch gave 57.5 degrees there
   (extracted, first layout).

Operational amplifiers
----------------------

op2 could not carry the pump current
   In the mismatch bench with the source steered to OUT, the sink pulls
   20 uA out of DUMMY, and op2 with 16 uA folding sources let DUMMY fall to
   0.34 V with OUT at 1.5 V. At ff, 3.63 V, -20 C the DC sweep of that bench
   failed to converge near 0.55 V (scratch run). The same happens whenever UP
   is held for whole periods. Cause: a folded cascode sources no more than its
   folding current. Fix: tails and folding sources of 26 uA, about 88 uA in
   all. DUMMY now stays within 76 mV of OUT at 20 uA either way at every
   corner from 0.7 V to 2.3 V (scratch run of op2 as a buffer), and the
   margin as a buffer is 64.2 degrees or more.

op2 class-AB trial
   A class-AB output stage held the drive error under 0.1 mV but rang for
   40 ns after a 20 fC kick, with 8 dB to 12 dB of gain margin (scratch run).
   Its first version also held OUT at 0 V, because the added stage inverts.
   It was not kept.

Benches
-------

Frequency-detection windows not settled
   In the first top bench the FB-fast window began right after the FB-slow
   window. FB still lagged REF by up to a period there, so the PFD pumped the
   wrong way until the next cycle slip. A behavioural model of an ideal PFD
   read 0.28 Icp to 0.53 Icp in that window, depending on start phase (review
   finding C1). Fix: about one beat (10 and 12 FB cycles) is dropped after
   each change of frequency. The pull at typical went from 9.65 uA to 9.83 uA
   (project top bench, schematic).

Charge integral biased by Gear integration
   The in-phase charge is the integral of the current into the loop filter.
   At the default tolerance Gear integration read +0.16 fC a cycle at
   typical and 1.5 V, where trapezoidal integration at reltol 1e-6 read
   -0.03 fC (scratch runs of the charge deck, review finding C3). Fix: the
   charge bench runs at reltol 1e-5, which reads -0.02 fC at 53 s a run.
   Since the CI cost work it runs at reltol 1e-4 with a 200 ps step limit,
   which moved the charge by at most 0.07 fC (fast, 2.3 V; CI cost, below).

Operating point at the cold corner
   The charge and slope benches at ss, 2.97 V, -20 C with OUT at 0.7 V
   failed with "Transient op failed, timestep too small", after gmin and
   source stepping. Cause: at -20 C, nodes between two off transistors have
   almost no DC path. Fix: every bench runs with ``rshunt=1e12``, a 1 TOhm
   shunt on each node, which moves no figure by more than about 1e-7 of the
   pump current.

Ringing pump current
   With the default trapezoidal method the pump current alternated by about
   1.4 % from one 2 ns step to the next. Fix: every bench runs with Gear
   integration. Against trapezoidal integration the in-phase charge moved by
   0.3 fC at most. Halving the largest time step to 25 ps moved the charge by
   0.1 fC and the slope by 1 %.

Held state runs away on the stability bench
   With UP held, the replica loop makes the pump's output current follow the
   sink's output conductance, a negative conductance of about 23 nS at the
   fast corner and 0.7 V. On a bare inductor OUT therefore ran away slowly,
   and the loop broken at N1 read a false margin near 45 degrees. Fix: op1
   is broken at its output, which both paths pass through, and OUT is held
   by 1 MH in parallel with 5 MOhm, which damps the runaway and leaves the
   crossover region to the loop filter.

Tail of a phase step in the slope bench
   The in-phase cycle after a 1 ns step carries 1 % to 1.6 % of the step's
   charge, and at the slow corner and 2.3 V a smaller part still reaches the
   second and third cycles. Fitted on the step cycle alone, the gain read
   about 0.2 uA low. Fix: each step's window spans the step cycle and two
   in-phase cycles, less Q(0) for each cycle. A third cycle moves the gain by
   a further 0.13 %.

In-phase drift in the enable bench
   Without a loop around it, the bench filter drifts by the in-phase charge
   of each cycle, up to 1.3 mV over the 1.5 us after EN rises at the fast
   corner and 0.7 V. Fix: the drift per cycle is read on C1's node over the
   last 20 cycles and taken off the change for the enabled cycles (50 since
   the bench was shortened to a 0.5 us disable and 1 us after it). The
   literal change is printed as well.

Slow EN edge hidden by the bench driver
   The enable bench drove EN through the inverter driver, which squares any
   edge, so the datasheet's peak excursion of OUT (-12.9 mV at fast and
   0.7 V) was of a sharp edge. With 20 ns edges at the pin the peak reached
   -16.5 mV there, although the change across the toggle stayed within the
   row (-0.71 mV, project enable bench at commit 1f593e9, extracted). Fix:
   the row enable runs every output voltage also with 20 ns ramps (10 % to
   90 %) straight at the pin through 50 Ohm, and the peak is read until EN
   crosses half the supply again, which such an edge puts 12.5 ns after the
   ramp starts. The second case doubles the enable bench from 9 runs to 18
   of about two minutes each. All 18 took 2,134 s of user time (one corner
   at a time at -j 1), so a CI run takes about 1,070 CPU s more.

Topology parameter refused by signoff
   The enable deck picks its EN source with ``.if (en_pin == 1)``, and
   signoff refused the row because the deck never used ``{en_pin}``.
   ngspice's ``.if`` takes no braces. Fix: en_pin is also handed to the
   control section by ``.csparam``.

CI over its time aim
   With the slope bench isolating its steps at the tighter tolerance, the
   held states in the stability bench, the enable bench and the extracted
   blocks, the first whole CI run took 1913 s on 8 cores, against an aim of
   30 minutes. About 13,700 s of simulation kept all eight cores busy.
   Fix: the enable bench disables for 0.5 us and reads 1 us after EN rises
   (the settling takes at most 0.40 us), the start-up run ends just past its
   3 us limit, and the drawn blocks are signed off beside the whole circuit.
   The next CI run took 1552 s.

CI over its time aim again
   The first whole CI run with the model comparison (commit 3a00935) took
   53.6 min on 8 cores and 16,900 CPU s, against an aim of 30 minutes, while
   a record run outside CI took two to three cores. Causes: the row enable
   runs twice as many cases since the 20 ns EN edges at the pin (its runs
   took 5,500 s in all), the model bench runs about 150 whole-circuit cycles
   a corner against 30 before, at three corners and twice more for its
   planted faults, signoff starts the command benches after the decks, and a
   separate pull bench ran alone for ten minutes at the end. Fix: the pull
   comparison runs inside the model bench at typical, the lag fit was
   dropped, and the unit tests run beside the sign-off. The run of 90fb3e3
   took 40.5 min and 16,800 CPU s, with the planted faults in the last
   9 min. The aim is not met. The step runs every 0.2 V that model_gain
   needs and the doubled enable cases are what would have to become cheaper.
   The CI cost section below takes this up.

Leakage set by the node shunts
   At the slow corner the current into OUT of the first leak runs scaled
   exactly with the inverse of the 1 TOhm node shunt: the shunts on N1 and
   on the gates of the devices at OUT draw about 16 pA/V, as much as the
   leakage itself. Fix: the leak deck runs
   with 100 TOhm shunts (10 PTOhm and above no longer converge at -20 C) and
   subtracts OUT's own shunt current. Only the fast corner is then set by the
   devices; elsewhere DUMMY floats and the figure still follows the shunts.

Recovery that never ends
   In lock every pump pulse kicks DUMMY by about 1.2 mV for about 1 ns, so
   the first definition of the acquisition bench's recovery time (DUMMY
   within 1 mV of OUT from then on) was never met. Fix: the error is read on
   a 1 ns grid that leaves out the first 5 ns after each REF edge.

Placeholder check of the model bench
   The model bench fills its deck templates from @KEY@ placeholders and
   refused every deck at first, because its check for an unfilled one also
   matched ngspice's own ``@vdd[dc]``. Fix: the check looks only for
   ``@NAME@`` in capitals.

Runaway servo in the core bench
   The first replica bench of core alone servoed GP with a current-controlled
   source of 1e9 V/A. At the slow corner, with a fault applied, it converged
   to a false operating point with GP at 1540 V and reported 7 %. Fix: a DC
   sweep of GP with a measure of where the N1 current crosses zero, and an
   operating point there. If the measure fails, the run is void.

CI cost
-------

``.ci/run`` prints its wall time and CPU seconds when it ends: the user and
system time of the shell and of every process that it waited for, read by
bash's ``times``. The tables below come from two whole CI runs, each on a
clean clone beside ../shared with an empty HOME on the 8-core machine, traced
by ``python3 bench/cost.py trace FILE -- bash .ci/run`` and summed by
``python3 bench/cost.py table FILE --root CLONE``. The tracer reads /proc
every 0.2 s and keeps the last CPU time (user and system) of each process
with the run folder that signoff gave it, so the figures are process times,
not wall clocks. A process shorter than 0.2 s may be missed, which is why the
tables' totals are a little under the run's own. Each ngspice run has one
thread and one run folder.

Before: the CI run of eb56476, 21,207 CPU s (``/usr/bin/time`` around
``.ci/run``, which did not print its cost yet) and 53.1 min. After: the CI
run of d0b7eed, 10,958 CPU s and 27.1 min (1,627 s) as ``.ci/run`` printed
them.

The first three figure columns are the run before, the last three the run
after; a dash is a part that the run did not have or a figure that does not
apply.

=============  ================================  ====  ======  =======  ====  ======  =======
Configuration  Bench, fault or check             Runs  CPU s   s a run  Runs  CPU s   s a run
=============  ================================  ====  ======  =======  ====  ======  =======
needlepump     model                             88    4,172   47       47    2,885   61
needlepump     slope                             9     4,054   450      9     1,870   208
needlepump     startup                           13    2,652   204      13    795     61
needlepump     enable                            18    2,568   143      18    2,604   145
needlepump     charge                            9     1,700   189      9     355     39
needlepump     fault core_replica_source_length  30    1,467   49       3     66      22
needlepump     fault model_step_row              30    1,429   48       -     36      -
needlepump     top                               3     1,393   464      3     793     264
needlepump     stability                         15    964     64       15    710     47
needlepump     mismatch                          33    310     9        33    334     10
tests          unit tests                        -     130     -        -     120     -
other          signoff, make, pip and shells     -     62      -        -     49      -
needlepump     power                             1     58      58       1     45      45
core           drc                               -     49      -        -     47      -
op1            drc                               -     47      -        -     44      -
needlepump     fault op1_circuit_port_order      3     24      8        3     34      11
core           core_replica                      3     7       2        3     7       2
needlepump     cells                             -     4       -        -     5       -
layout         make layout                       -     3       -        -     19      -
op1            op1_gain                          3     3       1        3     3       1
core           fault core_circuit_replica_width  -     3       -        -     3       -
core           fault core_layout_replica_drain   -     3       -        -     3       -
core           cells                             -     2       -        -     3       -
op1            cells                             -     2       -        -     2       -
op1            fault op1_layout_swap             -     2       -        -     2       -
needlepump     model_static                      -     -       -        3     73      24
needlepump     model_between                     -     -       -        -     1       -
all                                                    21,109                 10,908
=============  ================================  ====  ======  =======  ====  ======  =======

Before, the model bench fitted a step run every 0.2 V and searched the blind
windows at every corner; model_static and model_between are the short
benches that the two faults of the model's path now rerun, where before each
fault reran the whole model bench at typical (30 runs). The unit tests' and the model benches' Verilator builds
(about 20 s of CPU each) are counted with them.

A run's CPU time depends on what shares the machine. One enable run
(typical, driver, 1.5 V) took 79.6 s of CPU alone at one time of day and
86.4 s at another; eight copies side by side took 126 s to 128 s each, four
copies 109 s to 112 s (scratch runs). The charge deck took 18.6 s alone and
about 25 s beside two to eight other runs. CI keeps all eight cores busy, so
its CPU seconds are about 1.4 times the runs' cost alone and follow the
load of the host: the same benches at the same settings (enable,
stability, mismatch) took 7 % to 40 % more CPU in the CI run of 3a33b84
than in that of 20782b6, and an enable run, unchanged from 20782b6 on but
for its saved vectors, took 102 s, 143 s, 132 s, 117 s and 145 s of CPU on
average in the CI runs of 20782b6, 3a33b84, 351d690, 19bcc4d and d0b7eed. The run before had up to about 30 processes on 8
cores, because the model bench started eight runs of its own at each of
three corners beside signoff's.

The cuts:

- charge: reltol 1e-4 (was 1e-5) and a 200 ps step limit (was 50 ps); two
  cycles to settle (was ten) before the four that it reads.
- slope: reltol 3e-4 with a charge tolerance of 1e-15 and a 200 ps step limit
  (was 1e-5 and 50 ps); two cycles to settle (was six) before the two
  reference cycles.
- startup: a truncation tolerance of 20 (the default is 7) with a 1 ns step
  limit (was the default and 500 ps); the run stops once OUT passes 0.71 V.
- top: trtol 20 with a 1 ns step limit (was the default and 200 ps).
- enable: trtol 14, and EN falls after three cycles (was eight); the 0.5 us
  low and the 1 us after EN rises that the row names are kept.
- power: a 200 ps step limit (was 100 ps), three cycles to settle (was five)
  before the ten that it reads.
- stability: 20 points a decade (was 40), and the operating point of each ac
  analysis by source stepping, which took under half the iterations of gmin
  stepping (3,746 against 7,996 for the four analyses at typical and 1.5 V,
  23 s against 53 s of CPU alone).
- model bench: its step runs at trtol 14; CI fits only the rows of the step
  table on either side of its comparison voltages (0.7, 0.9, 1.5, 1.7, 2.1 and
  2.3 V, was every 0.2 V from 0.7 V to 2.3 V, which ``make model-record``
  still fits); the blind windows are searched only at typical, where the pull
  runs, the one comparison in which an edge comes within them; a run beyond
  the first starts only while a core is free.
- saved vectors: every transient deck keeps only the vectors that its
  measures read. Eight enable runs side by side took 124 s of CPU each
  with ``.save`` against 129 s without, and the enable, slope, charge,
  start-up, top, power and model benches gave the same figures at typical
  to the last digit printed (scratch runs of ``signoff sim``).
- transistor runs: the model bench keeps each run in build/transistor-runs/
  under a name made from ngspice's version, its start-up file and the deck
  with the contents of every file that it includes, down to the kit's
  models, and a later bench that needs the same run copies it. model_between
  thus takes the runs that the whole model bench made at typical, and the
  planted fault model_step_row, which changes only the model, reruns no
  transistors (``tests/test_model_bench.py`` holds the naming with a
  stand-in for ngspice).
- Verilator: one build of each testbench, kept in build/verilator/ under a
  name made from Verilator's version and settings and the sources' contents,
  and shared by the model benches and the unit tests (``tests/test_model.py``
  holds the sharing and the renaming on a changed source or include with a
  stand-in for verilator).
- planted faults: core_replica_source_length is aimed at
  model_mismatch_typical, held by the short bench model_static (the static
  table and the in-phase charge at typical: two in-phase runs and the static
  sweeps), and model_step_row at model_gain_between, held by the short bench
  model_between (the two rows of the step table around 2.2 V and the
  comparison there). In the run after, they were caught with 24.84 % on
  model_mismatch_typical and 0.832 % on model_gain_between.

Settings of the decks
   For each deck the loosest settings were sought at which the figure of
   every specification row that it holds stays within 1 % of the row's band
   of the figure before, at typical and at the corner that sets the row, in
   scratch runs of ``signoff sim`` at each setting. The table gives the two
   CI runs' figures at those points.

   =========  ====================================  ===========================================  =========================  ============  ============
   Deck       Before                                After                                        Row, where                 Before        After
   =========  ====================================  ===========================================  =========================  ============  ============
   charge     reltol 1e-5, 50 ps, 10 settle         reltol 1e-4, 200 ps, 2 settle                charge, typical, 2.3       1.18312 fC    1.19456 fC
                                                                                                 charge, fast, 0.7          -0.825985 fC  -0.845905 fC
   slope      reltol 1e-5, 50 ps, 6 settle          reltol 3e-4, chgtol 1e-15, 200 ps, 2 settle  gain, typical, 1.5         19.5243 uA    19.522 uA
                                                                                                 gain, slow, 1.5            19.458 uA     19.4422 uA
                                                                                                 gain, fast, 2.3            19.4521 uA    19.4726 uA
                                                                                                 gain, slow, 2.3            19.5042 uA    19.5244 uA
   startup    default, 500 ps                       trtol 20, 1 ns, stop past 0.71 V             startup, typical           1.50095 us    1.50117 us
                                                                                                 startup, slow              1.59448 us    1.59456 us
   top        default, 200 ps                       trtol 20, 1 ns                               function, typical          9.79186 uA    9.78901 uA
                                                                                                 function, slow             9.75113 uA    9.74506 uA
   enable     default, 1 ns, EN low after 8 cycles  trtol 14, 1 ns, after 3                      enable, typical, pin, 1.5  -0.6925 mV    -0.5795 mV
                                                                                                 enable, fast, driver, 0.7  -0.9733 mV    -0.98075 mV
   power      default, 100 ps, 5 settle             default, 200 ps, 3 settle                    power, typical             0.807177 mW   0.807051 mW
   stability  40 a decade, gmin stepping            20 a decade, source stepping                 pm_op1, typical, 1.5       85.3861 deg   85.4376 deg
                                                                                                 pm_op1, fast, 1.9          62.309 deg    62.3387 deg
                                                                                                 pm_op2, typical, 1.5       67.333 deg    67.3197 deg
                                                                                                 pm_op2, fast, 0.7          61.7828 deg   61.6945 deg
   =========  ====================================  ===========================================  =========================  ============  ============

Rows before and after
   Worst figure of every row over the corners, from spec/table.md of the CI
   runs of eb56476 and 351d690, stretch rows left out; the runs of 19bcc4d
   and d0b7eed gave the same spec/values.csv as that of 351d690. The change is in % of the row's band (max
   minus min for a two-sided limit, the limit for a one-sided one). Every
   specification row moved by under 1 % of its band. The project's model rows
   moved more, because both sides of their comparison changed: the fit's and
   the comparison's step runs both take trtol 14, and the transistor pull
   takes the top deck's trtol 20. All but model_pull stay met, and
   model_pull stays in signoff/pending with its figure.

   ============================  ===============  =======================================  =======================================  =================
   Row                           Limit            Before, worst (where)                    After, worst (where)                     Change, % of band
   ============================  ===============  =======================================  =======================================  =================
   function_typical              at least 9 uA    9.7919 (typical)                         9.789 (typical)                          0.03
   function                      at least 9 uA    9.7511 (slow)                            9.7451 (slow)                            0.07
   startup                       at most 3 us     1.5945 (slow)                            1.5946 (slow)                            0.00
   startup_mc                    at most 3 us     1.5248 (typical sample 2)                1.525 (typical sample 2)                 0.01
   mismatch                      at most 2 %      0.00011457 (typical)                     0.00011457 (typical)                     0.00
   mismatch_mc                   -4 to 4 %        -2.7628 (typical, 3sigma of 30 samples)  -2.7628 (typical, 3sigma of 30 samples)  0.00
   charge                        -10 to 10 fC     1.1831 (typical, 2.3)                    1.1946 (typical, 2.3)                    0.06
   gain                          18 to 22 uA      19.452 (fast, 2.3)                       19.442 (slow, 1.5)                       0.25
   pm_op1                        at least 55 deg  62.309 (fast, 1.9)                       62.339 (fast, 1.9)                       0.05
   pm_op2                        at least 55 deg  61.783 (fast, 0.7)                       61.694 (fast, 0.7)                       0.16
   power                         at most 1.1 mW   0.80718 (typical)                        0.80705 (typical)                        0.01
   model_agreement               at most 0.5 pp   9.0814e-06 (fast)                        9.0814e-06 (fast)                        0.00
   enable (own)                  -2 to 2 mV       -0.9733 (fast, driver, 0.7)              -0.98075 (fast, driver, 0.7)             0.19
   model_mismatch (own)          at most 2 %      7.0834e-05 (fast)                        7.0885e-05 (fast)                        0.00
   model_mismatch_typical (own)  at most 2 %      not in that run                          5.9077e-05 (typical)                     -
   model_gain (own)              at most 0.5 %    0.44092 (slow)                           0.41687 (fast)                           4.81
   model_gain_typical (own)      at most 0.5 %    0.32083 (typical)                        0.14098 (typical)                        35.97
   model_gain_between (own)      at most 0.5 %    not in that run                          0.14058 (typical)                        -
   model_step_charge (own)       at most 0.2 fC   0.086097 (slow)                          0.082778 (fast)                          1.66
   model_pull (own)              at most 2 %      5.3104 (typical)                         4.9376 (typical)                         18.64
   ============================  ===============  =======================================  =======================================  =================

CPU budget, attempts
   The aim is at most 10,000 CPU s and under 30 minutes. First cut
   (a21334c): 15,087 CPU s in 42 min, and the run failed (below). Second
   (8e4c8a6): 12,426 CPU s in 29.3 min, green. Third (20782b6): 9,921 CPU s
   in 22.9 min, green. Fourth (3a33b84, the third with trtol 20 on start-up
   and top and the shared Verilator builds): 12,094 CPU s in 30.9 min, green,
   while the host ran slower (above): the unchanged enable runs took 143 s
   each against 102 s in the run before. Fifth, the run of 351d690 above,
   green: 10,724 CPU s in 25.4 min (1,524 s), on a host still slower than
   in the third run (the unchanged enable runs took 132 s each). Sixth, the
   same circuits and benches with the documents (19bcc4d): 10,316 CPU s in
   23.0 min, green. Seventh, with only the measured vectors saved
   (d0b7eed): 10,958 CPU s in 27.1 min, green, with the enable runs at
   145 s each. Eighth, 3964fda (a variable renamed and the documents):
   10,299 CPU s in 24.3 min, green, the same spec/values.csv. The aim of
   10,000 CPU s is not met by the last five runs, and
   stays open: by the savings that each cut after the third run showed in
   scratch runs, they take about a fifth off the benches' work, but the
   host's speed moved the printed figure by more.
   30 minutes and the 12,000 CPU s that later work must keep were held by
   every run from the second on but the fourth, which took 30.9 min.

Timestep too small at a clock edge
   The first cut set step limits of 2 ns on the start-up deck and 5 ns on the
   enable deck. Its CI run failed: sample 10 of startup_mc and three enable
   runs stopped with "timestep too small" at a clock edge. Scratch runs found
   the same at other settings: the charge deck at reltol 1e-5 and 2 ns, the
   slope deck at 3e-5 and 1 ns and at 1e-5 and 500 ps at fast, start-up at
   2 ns in 1 run of 13, enable at 5 ns in 3 of 18, and a model step run at
   1e-4 and 1 ns in 1 of 24. They came only with step limits of 500 ps and
   more, always at an edge of the bench driver; the cause inside ngspice was
   not traced. Fix: 200 ps at
   reltol 1e-4, and 1 ns at the default reltol with trtol 14 or 20, which
   ran clean in every run since.

Scatter of the slope at reltol 1e-4
   At reltol 1e-4 with the default charge tolerance (10 fC) the slope bench's
   gain scattered by about 0.05 uA, over 1 % of its 4 uA band: the small
   switch-node charges of each step fall below that tolerance. Fix: chgtol
   1e-15, which kept every figure within 0.036 uA of 1e-5 and 50 ps (slow and
   2.3 V included). With that charge tolerance reltol 3e-4 took a third
   fewer iterations (42,824 against 63,816, slow, 2.3 V) and kept the gain
   within 0.042 uA at every point and the worst corner's (fast, 2.3 V)
   within 0.021 uA, which was taken; reltol 1e-3 moved the worst corner's
   by 0.087 uA. Tried and rejected: trtol 14 on the slope deck (0.043 uA
   off at slow and 2.3 V), an earlier try at reltol 1e-3 (out of the band),
   one in-phase cycle after each step instead of two (0.060 uA off at slow
   and 2.3 V), and a
   500 ps step limit, which kept the figures within 0.038 uA but saved only
   5 % (192 s against 202 s of CPU at slow and 2.3 V) for a step limit at
   which other decks had stopped at an edge.

Charge read from the filter's states
   Reading the in-phase charge from the change of the filter capacitors'
   charge, or from a 1 fF integrator, instead of the integral of the current
   into OUT, read 0.22 fC to 0.26 fC off at the loose tolerance that it was
   meant to allow. Rejected; the charge deck integrates the current at
   reltol 1e-4. reltol 1e-3 kept the charge within 1 % of the band (-0.108 fC
   at fast and 0.7 V) but brings back the Gear bias above, so it was not
   taken.

Enable deck at loose truncation tolerance
   At trtol 30 one enable run's read of the settling after EN failed. At
   trtol 14, with EN falling after three cycles, the 18 figures moved by
   -0.03 mV to +0.11 mV against the run before, the worst (fast, driver,
   0.7 V) by -0.007 mV. trtol 20, which start-up and top take, moved them by
   up to 0.31 mV (typical, 20 ns edges at the pin, 0.7 V) for 12 % less CPU,
   so the enable deck keeps 14. Trapezoidal integration took 13 % less CPU
   but moved the change at typical and 1.5 V from -0.82 mV to -1.10 mV;
   rejected. Source stepping, which halves the stability bench's operating
   points, found no operating point of the enable deck, whose OUT is set by
   ``.ic``, so the transient decks keep gmin stepping.

Model step runs at 10 ps and 1 ns
   The model's step runs with a 10 ps print step and a 1 ns step limit gave
   model_gain 0.47 % at fast against its 0.5 % limit. Rejected; they keep
   200 ps at reltol 1e-4, with trtol 14, at which a step's excess stays
   within 0.06 fC of 1e-5 and 50 ps, as at the default trtol (typical and
   slow, 1.6 V and 2.2 V).

make sim on a fresh clone
   ``make sim`` stopped at once on a fresh clone with "layout of core: there
   is no file build/layout/core.mag": it did not build the layouts first.
   Fix: every make target that simulates (sim, pvt, crossed, datasheet,
   model-record) depends on ``layout``. On a fresh clone of 351d690, after
   the README's install command (``python3 -m pip install pytest klayout``),
   ``make sim`` built both layouts and printed the pull of the top bench at
   typical (9.789 uA, row function_typical met) and the supply power
   (0.80705 mW, row power met), in 292 s.

Layout
------

Thick-oxide gaps
   A guard-ring row of op1 that mixed finger widths failed TGO.f in five
   places where ThickGateOx was under 0.86 um wide. Magic grows the oxide
   0.27 um around each high-voltage diffusion, and above a short finger it
   left a hole whose strip to the ring was 0.84 um wide. A MASKHINTS_THKOX
   property does not help, because Magic 8.3.629 writes it empty. Fix: one
   finger width per row. Devices were re-fingered with their total W and L
   unchanged (op1's tail, reference, sinks and NMOS cascodes, and core's
   24 um mirror devices as four 6 um fingers).

Guard-ring tie spacing
   The metal1 pad of the via that ties each guard ring sat 0.4 um from the
   ring corner, 0.17 um from the ring's side, against 0.18 um in M1.b. Fix:
   moved to 0.6 um.

Tracks of two columns shorted
   With the rows of op1 in two columns and all tracks on metal3, a track of
   each column reached into the lanes at almost the same height, and lvs
   merged vbpc, mirror and vbn. Fix: the right column's tracks are on metal5,
   with via4 to the metal4 lanes. core follows the same scheme.

Minimum metal area
   Pads of 0.3 um by 0.3 um on stacked vias failed M3.d and M4.d (under
   0.144 um2) where no wire continued them. Fix: pads of 0.3 um by 0.5 um.

Planted fault moved by the dummies
   After op1's NMOS input row gained its dummy fingers, the planted layout
   fault applied only with a fuzz of 2 lines, because its context began one
   line above the row. Fix: the patch was rewritten against the new script
   with its description unchanged, and applies cleanly.

Devices not placed
   Calling ``magic::gencell_makecell`` after setting the box leaves the box in
   the new device cell, so ``getcell`` placed nothing. Fix: each device cell
   is made before the box is set.

Wiring capacitance across Rz
   The first layout of core ran the GP and N1 lanes side by side over about
   200 um (12.8 fF between them, which bypasses Rz) and took GP the whole
   height of the block to Cc below the rows. pm_op1 at the fast corner and
   1.9 V fell from 57.3 degrees to 52.5 degrees (extracted core). Fix: Cc
   and Rz above the NMOS column, empty lanes between GP, N1 and OUT, and the
   GP and N1 devices at the lane ends of their rows. In the extraction of
   the present layout GP to N1 is 0.91 fF, and the wiring around Rz, from
   GP and cc_top to N1 and rz_end, is 4.5 fF in all.
   About 34 fF of the 112 fF on GP is gate-to-well capacitance inside the
   generated fingers and cannot be moved.

Rz and Cc out of contact
   After Rz was lengthened from 46 um, its upper end no longer
   reached the bottom-plate contact of Cc, and lvs found Cc's bottom plate
   and one end of Rz on two nets. Cause: Cc was placed from the resistor's
   centre, not from its end. Fix: Cc is placed from the resistor's upper
   end.

Circuit faults in a drawn block
   A planted slip in the schematic of a drawn block leaves the extracted
   layout as it was, so a row run on the extraction cannot catch it
   (signoff: "no item of spec:replica_copy went from pass to fail"). Such a
   slip is caught by lvs. The planted fault aimed at a row is therefore one
   that lvs cannot see: op1's subcircuit line with its two inputs in the
   wrong order, which the extraction inherits. The fault in the model's path
   is a slip carried into both views (the replica source entered and drawn
   at 2 um instead of 2.5 um), which lvs matches and the model bench reads
   as 24.8 % of mismatch at typical (scratch run of the patched copy).

Model
-----

Time truncated in Verilator
   Verilator 5.046 truncated ``$realtime`` to an integer inside a product, so
   an edge at 60.5 ns entered the charge integral at 60 ns. Fix: the time is
   copied to a real variable before any arithmetic.

Overlapping delayed assignments
   In Verilator, two pending ``x <= #d y`` assignments shared one right-hand
   value, so the reset of one cycle could write the state of another. Fix:
   the reset timer is a process that waits for an arming count and then for
   its own reset time.

Task outputs in Icarus
   Icarus 13 crashed on nested automatic tasks with output arguments and
   wrote outputs bound to array elements into the wrong element. Fix: the
   table file is read by functions that return each value.

End of the table file
   At the end of a file ``$fscanf`` returns 0 in Icarus and -1 in Verilator,
   so its return value alone cannot tell the end of the table file in both.
   Fix: the model tests ``$feof`` as well.

Loop stuck at one time
   Edge times of the ideal VCO that fell between steps of the 1 fs time grid
   gave waits that rounded to zero, and the loop woke at the same time for
   ever. Fix: every edge time is rounded to the grid.

Loop variable lost after a break in Verilator
   In Verilator 5.046 a variable updated inside a ``forever`` loop with a
   timing control kept its value from before the loop when it was read
   after a ``break``, so the pull testbench found no windows. Fix: the loop
   ends by its own condition.

Icarus error with a clean exit
   A ``case`` on a string in a test testbench made Icarus print "VVP ERROR:
   %cmp/u operand width mismatch" and still exit with status 0. Fix: the
   testbench uses an if-else chain, and model/hdl.py treats ``VVP ERROR``
   lines as faults.

Numbers read in part
   ``$fscanf`` with ``%e`` read the numeric start of a word such as
   ``1.5x`` and left the rest to the next entry, so the error named the wrong
   entry. ``$sscanf`` cannot check a word either, because Verilator accepts
   ``1e`` as 1. Fix: each entry is read as a word, checked by a small
   number-syntax function and then converted.

EN low at time 0
   Icarus runs no process at time 0 for an input that starts low, so a
   testbench that starts with EN low never restarted the wake count. Fix:
   the model samples EN in its initial block.

Model tests slowed by Verilator builds
   With the wake and pull testbenches the model tests went from 20 s to
   about 100 s, because each Verilator build recompiles its runtime in
   about 13.5 s. Fix: one build folder per simulator in the tests, so each
   testbench is built once.

Static table below 0.5 V
   The model's static table was to run from 0 V to VDD, but the DC sweep of
   core, op1 and op2 from 0 V stopped at its second point (typical,
   "timestep too small" at 0.09 V), and a sweep down from VDD stopped at
   0.37 V, because the start-up clamp has two states there. Fix: the table
   is swept down from VDD to 0.5 V, and below that OUT is taken by a
   transient from 0.5 V to 0 V and back up at 0.05 V/us, sampled on the way
   up, as a loop that rises from a discharged filter meets the clamp. The
   source then gives 16.6 uA at 0 V and the sink nothing.

Model currents from steps inside the step table
   The model's static figures took Iup and Idn from its charge at FB delays
   of -1 ns, 0 and +1 ns. With the step table those charges are the
   transistors' step charges, whose two signs differ by up to 2 % at 1 ns,
   and no longer the static currents. Fix: the currents are taken from steps
   of 2 ns and 3 ns, beyond the table, where the static currents carry the
   pulse, as Iup = (Q(+3 ns) - Q(+2 ns))/1 ns and the same for Idn.

Step charge between the fit's voltages
   With the step table fitted at 0.7 V, 1.5 V and 2.3 V, the charge of a 1 ns
   step at 1.9 V was 0.42 fC (FB early) and 0.26 fC (FB late) away from the
   table's interpolation, 2 % of the gain (typical, step runs of the model
   bench's deck at 0.7 V to 2.3 V every 0.1 V to 0.2 V). Cause: the charge
   of a long step falls by about 0.5 fC between 1.3 V and 1.8 V, where op1
   hands over from its PMOS input pair to its NMOS pair, and rises again
   above 1.9 V. Fix: the fit runs at 0.7, 1.1, 1.3, 1.5, 1.7, 1.9 and 2.3 V.
   The midpoints of those intervals then read within 0.04 fC of the
   interpolation in the same runs. The first CI run with that table still
   missed model_gain at slow (0.58 % at 2.1 V, between rows 0.4 V apart), so
   the table now has a row every 0.2 V, and CI compares at 0.8, 1.6 and
   2.2 V.

Scatter of the in-phase charge in the step runs
   With the table every 0.2 V, model_gain read 0.67 % at fast, and the
   charge of a 1 ns step at 0.7 V looked 0.25 fC away from that at 0.8 V.
   Cause: the step runs took Q0 from one reference cycle after one cycle to
   settle, and at fast and 0.7 V the first cycle carried -5.5 fC and the
   in-phase charge then drifted by 0.15 fC over ten cycles (that run had op1
   before its dummy fingers), which entered every step's excess three times
   over. Attempt: each step against a reference cycle just before it. The
   next CI run still read 0.61 % at fast (2.2 V), because single in-phase
   cycles scatter by about 0.03 fC around their mean, partly from the tails
   of the steps before, and one cycle triples that in a long step's window.
   Fix: a cycle to settle, two reference cycles, and one more before each
   long step, with Q0 the mean of all of them. Worked again on the runs of
   that CI run, the worst gain difference is 0.32 % (typical), 0.44 %
   (slow, 1.6 V) and 0.27 % (fast). At slow and 1.6 V the long steps' charge
   curves between 1.5 V and 1.7 V by about 0.09 fC, which is the model's
   own interpolation error, not scatter.

Pull with FB slow, three attempts
   With the blind window taken as the reset pulse, the model's pull at 10 %
   frequency error was +4.4 % (FB fast) and -5.4 % (FB slow) off the
   transistors'. Attempt 1: a blind window for each input, fitted by a
   bisection of transistor runs (0.79 ns for both at typical, with W at
   0.47 ns). FB fast came to +1.1 % (9.90 uA against 9.79 uA), but FB slow
   stayed at -5.3 % (10.24 uA against 10.81 uA, typical, ``signoff sim
   signoff/needlepump.toml model_pull --corner typical``). A transistor run
   of the first 340 ns of bench/top.spice showed the REF edge that comes
   0.43 ns after FB lost in the transistors as in the model, so the window
   is not the cause on that side. Cause: while OUT ramps, N1 lags OUT by up
   to 29 mV and the source delivers up to 22.4 uA against its static
   19.7 uA, the slewing error of the datasheet. Attempt 2: a follower state
   that tracks OUT with 20 ns, and an extra source current of 93 uA/V times
   OUT less the follower while UP is high, both read off that waveform. The
   pulls came to -0.3 % and +1.4 %, but the step table, fitted on the same
   filter, already holds the ramp of a step of its own, so a 1 ns step on
   the filter gained 1.1 % (0.21 fC), and the follower, sampled at the PFD
   events on the ripple of C2, turned the term negative while OUT climbed
   steadily (design review L1, L2). Attempt 3: the same term with G and TAU
   fitted from a transistor run with FB held 8 ns late, then 8 ns early, on
   the filter. The fit chose 57.6 uA/V and 45 ns (pull -0.1 %), but its
   residual hardly changes with TAU (6.29 fC at 45 ns, 6.42 fC at 70 ns,
   7.76 fC at 20 ns) while the pull moves from -0.1 % to -3.0 % over that
   range, and the double count of attempt 2 remains (L3). The term was
   taken out. model_pull stays unmet at typical and is listed in
   signoff/pending with its figure. A term driven by the mean slope of OUT
   over whole reference cycles, fitted from two ramp rates at every corner,
   would avoid both faults, but its two fit runs do not fit in the CI time
   (L7).

Model record unfinished
   The first ``make model-record`` stopped at signoff's 30-minute limit for a
   command while CI ran beside it. With two hours allowed (``minutes`` of
   the model_full bench), its three corners were started beside the last CI
   run and stopped unfinished, to leave the cores to that run, so
   doc/model_record.rst does not exist yet. The whole model bench (--full)
   has therefore not been run to the end.

Attempts written into the row
   The three attempts at model_pull were written as text into the row's
   ``out_of_reach`` list, which signoff reads as the names of record files,
   so the last CI run reported an error under the pending row. Fix: the
   list was dropped; the attempts stay in this file.

Test tolerances in coulombs
   A test of the step run passed with a wrong expected Q0, because
   ``pytest.approx`` adds an absolute tolerance of 1e-12, far above any
   charge in coulombs. Fix: the fit's tests of charges give a relative
   tolerance and an absolute one of 1e-24.

Run time of the step runs
   A step run at the tolerance of the charge bench (reltol 1e-5, 50 ps
   step limit) took about 7.5 s of CPU a reference cycle with the machine
   loaded. Fix: the model bench's step and wake runs use reltol 1e-4 and a
   200 ps step limit, which halves the time. Every cycle's charge then reads
   about 0.03 fC lower alike, and the excess of a step over the in-phase
   charge moves by at most 0.04 fC (typical, 1.5 V, steps from -1 ns to
   1 ns, both settings run). Since the CI cost work they also take twice the
   default truncation tolerance (CI cost, above).

Datasheet figures and how they are measured
-------------------------------------------

Some figures of the datasheet are not held to a row of the specification. Each
is taken from its own bench at the three corners and at 0.7 V, 1.5 V and 2.3 V
on OUT, on the extracted core and op1. Figures are named
``BENCH.NAME`` as the benches print them.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Figure
     - Name
     - Bench, stimulus and window
   * - Phase margin in each switch state
     - ``stability.op1_pm_idle_deg``, ``op1_pm_up_deg``, ``op1_pm_dn_deg``,
       and the same for op2
     - bench/stability.spice, double injection from 1 mHz to 1 GHz with
       both currents steered to DUMMY and OUT forced (idle), and with UP or
       DN held and OUT on the loop filter. The rows pm_op1 and pm_op2 hold
       the worst of the three states.
   * - Peak excursion of OUT while disabled
     - ``enable.peak_mv``
     - bench/enable.spice, REF and FB in phase, OUT on the loop filter. EN
       falls after eight cycles and stays low for 0.5 us, once through the
       bench driver (en_pin=0) and once with 20 ns ramps straight at the
       pin (en_pin=1). The figure is the larger excursion of OUT from the
       level of C1's node over the last cycle before EN fell, with its
       sign, from the start of EN's fall until EN at the pin crosses half
       the supply on its way up.
   * - Settling after enable
     - ``enable.settle_us``
     - The same run, 1 us after EN rises. The figure is the time from EN
       rising at the pin to the end of the last cycle whose charge is more
       than 1 fC (50 nA over a cycle) away from the settled in-phase
       charge, the mean of the last five cycles. A PLL should release FB
       only after this time.
   * - Pump current while OUT slews
     - ``slew.up_ua``, ``slew.error_pct``, ``slew.n1_lag_mv``
     - core, op1 and op2 as in the mismatch bench, UP held, OUT on the loop
       filter from 0.6 V, so that OUT ramps at about 0.45 V/us. The current
       into the filter is averaged over 100 mV around each output voltage
       and compared with the static current of the mismatch bench there.
       The lag is V(OUT) minus V(N1) at the same points. The same run with
       DN held and OUT falling from 2.4 V gives ``slew.dn_ua``.
   * - DUMMY error with a whole pump current in DUMMY
     - ``dummy.error_up_mv``, ``dummy.error_dn_mv``,
       ``dummy.cascode_margin_mv``
     - core, op1 and op2 with UP held and then DN held, OUT forced and
       swept from 0.7 V to 2.3 V in 50 mV steps. The error is the worst
       \|V(DUMMY) - V(OUT)\|, and the margin is the least vds minus vdsat of
       the main cascode, at every corner and at ss, 2.97 V, 100 C.
   * - Charge of the first pulses after acquisition
     - ``acquire.first_fc``, ``acquire.recover_ns``, ``acquire.first_dn_fc``,
       ``acquire.recover_dn_ns``
     - Whole circuit, OUT on the loop filter. FB is held low for 20 REF
       cycles, so that UP is held and the sink draws from DUMMY, and then
       runs in phase with REF. The figure is the largest difference of the
       charge of the first ten cycles from the in-phase charge of cycles 30
       to 33, and the recovery time is that until DUMMY stays within 1 mV
       of OUT. Each pump pulse in lock kicks DUMMY by about 1.2 mV for about
       1 ns, so the error is read on a 1 ns grid that leaves out the first
       5 ns after each REF edge. A second copy of the circuit in the same
       deck, with REF held low, covers DN.
   * - Leakage into OUT while disabled
     - ``leak.out_na``
     - The whole circuit with EN, REF and FB low and OUT forced by a source.
       The current into OUT is averaged over the last 200 ns of a 1 us
       transient rather than taken from an operating point, which can leave
       the latches of the PFD undecided. The worst case is expected at the
       fast corner and 0.7 V, where the N1 park conducts most. The deck
       runs with a node shunt of 100 TOhm in place of 1 TOhm and takes off
       OUT's own shunt current, because the shunts on N1 and on the gates
       of the devices at OUT draw about 16 pA/V, as much as the leakage.

The slew, dummy, leak and acquire benches are run by ``make datasheet``
(bench/records.toml) at the three corners, outside CI, and their figures
gate nothing. Their record is doc/datasheet_record.rst.

Leakage while disabled is real device leakage only at the fast corner, where
the extracted circuit sources 67 pA into OUT at 0.7 V (a scratch run of
the schematic gave 119 pA), the same with shunts of 100 TOhm and 10 PTOhm. At typical and slow
the figure follows the shunt value, because DUMMY floats while disabled and
OUT leaks towards it through the off steering switches, so it is printed but
means only that the leakage is below a few tenths of a nanoampere. On the
bench filter 67 pA moves OUT by 1.5 mV per millisecond. An earlier scratch
DC sweep of the schematic at the fast corner with the 1 TOhm shunt gave
109 pA at 0.7 V, of which the transmission gate between Rz and N1 carried
47 pA.
