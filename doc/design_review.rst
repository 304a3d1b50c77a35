Design review
=============

The plan was reviewed before design by reviewers who had only the
specification and the plan. Their findings R1 to R11 were fixed in the plan
before the first circuit. A second reading of the plan added case S1. The
changes made while the first transistor cut was brought up (a list of
changes to the plan, since folded into the datasheet's description of the
design) went through a fresh review of the same kind, whose findings are C1 onward.
The first transistor cut was then read as a whole (F1 to F6), and each repair
that changed the circuit went to a fresh reviewer again (E1 to E5, G1 to G4).
The drawn and modelled design was read next (M1 to M8), and the changes to
the model that followed went to a fresh reviewer (L1 to L7).

In the tables of the plan and of the changed plan, figures at typical are from
the CI run of the first cut (commit 666724d, schematic). Later figures name
their run, and say extracted where core and op1 come from their layouts.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, figure at typical
   * - R1
     - OP1 loop at 1.5 V with the second pole taken as gm_p/C_N1 while GP
       carries both PMOS source gates (about 0.7 pF), which left about 15
       degrees of margin.
     - serious
     - Second pole taken as gm_p/(C_GP + C_N1), crossover kept at or below
       half of it. Cc is 2.5 pF for the measured op1 transconductance.
     - rows pm_op1 at five output voltages and three corners; 85.1 to 87.2
       degrees
   * - R2
     - Rz equal to 1/gm_p at typical gives a right-half-plane zero near
       28 MHz at the fast corner and about 42 degrees.
     - serious
     - Rz is 12 kOhm of rppd, about 1.5/gm_p at typical.
     - pm_op1 at the fast corner; 68.9 to 70.7 degrees there
   * - R3
     - A symmetric reset delay blinds the PFD for about 2W after each reset,
       which cuts the pull with FB 10 % fast to about 8.9 uA at the slow
       corner.
     - serious
     - The reset path delays only the assertion of reset and releases it as
       soon as either flip-flop output falls. The reset pulse is 0.54 ns and
       the blind window 0.87 ns at the slow corner.
     - rows function_typical and function; 9.83 uA, 9.79 uA at slow
   * - R4
     - Power-up with the loop filter at 0 V: the sink conducts nothing, the
       replica copies zero into Iup, and an OP1 offset of one sign parks GP at
       its top swing.
     - serious
     - Start-up clamp in core that ties GP to a PMOS diode on a 20 uA copy of
       IBIAS while OUT is below about 0.3 V, with hysteresis.
     - rows startup and startup_mc (10 samples); 1.40 us, samples 1.37 us to
       1.41 us
   * - R5
     - Mismatch of the model taken from phase steps of both signs alone holds
       the reset pulse and charge sharing, so a true 1 % reads 23 %.
     - serious
     - The model bench takes Iup and Idn from steps against the in-phase
       charge.
     - row model_agreement at every corner, at most 0.000077 pp (CI run of d3fc97b); tests/test_fit.py
       checks the extraction with known Iup, Idn, reset pulse and in-phase
       charge
   * - R6
     - Sinks at gm/Id of about 10 give 3.7 % at three sigma at 1.5 V, too
       close to the 4 % limit.
     - serious
     - Sinks and sources at gm/Id of 6 to 7, about 100 um2 each, wide cascode
       at about 0.15 V.
     - row mismatch_mc (30 samples); mean -0.09 %, sigma 0.81 %, -2.52 % to
       +2.33 %
   * - R7
     - Power at typical came to about 1.08 mW of the 1.1 mW limit.
     - serious
     - OP1 at about 25 uA, PFD budgeted at 0.3 mW, drivers on their own
       supply. op2 later grew to about 88 uA (C1).
     - row power; 0.80 mW
   * - R8
     - op2 at 1.0 V with UP held for whole periods: outside the input-pair
       overlap DUMMY slews away.
     - minor
     - op2 now carries 26 uA in its tails and folding sources and holds
       DUMMY within 76 mV of OUT at 20 uA either way, every corner, 0.7 V to
       2.3 V (scratch run of op2 as a buffer).
     - datasheet figures dummy.error_up_mv and dummy.error_dn_mv (make
       datasheet): 49 mV to 74 mV over the corners
   * - R9
     - EN rising while REF and FB run: the replica loop needs 200 ns to
       350 ns to settle GP, and the PFD pumps meanwhile.
     - minor
     - Settling after EN is a datasheet figure. N1 is parked on OUT while EN
       is low, which keeps it to 0.45 us to 0.8 us over the corners (scratch
       run with UP held).
     - startup rows cover the wake from 0 V; enable.settle_us of the enable
       bench, 0.30 us to 0.40 us (CI run of d3fc97b)
   * - R10
     - Slow corner at 100 C, which CI does not run: the sink has about 50 mV
       of headroom at 0.7 V and the PFD is about 20 % slower.
     - minor
     - Sink sized for 0.1 V of margin at ss, 2.97 V, 100 C. Scratch runs of
       the mismatch bench at ss 100 C and ff -20 C give under 0.001 %.
     - make pvt (doc/pvt_record.rst): every row met at ss, 2.97 V, 100 C and
       at ff, 3.63 V, -20 C
   * - R11
     - CPU time of one CI run was budgeted at 63 CPU minutes, not the 110
       that the model bench and the planted faults need.
     - minor
     - Budget rewritten, faults aimed at short rows.
     - CI wall time in the README, 1153 s for the CI run of d3fc97b

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, figure at typical
   * - S1
     - With FB at 45 MHz against 50 MHz the edge pattern repeats every
       200 ns with phases 2.22 ns apart, so the pull depends on the start
       phase, and a PFD whose blind window loses too many edges can pass at a
       lucky start phase.
     - serious
     - The top bench runs FB at 46/51 and then 56/51 of the REF frequency
       for 51 REF cycles each and averages over each whole window. Phases then
       lie under 0.4 ns apart and cover every value. The ideal pull is
       0.549 Icp and 0.545 Icp, slightly below the 10 % figures.
     - rows function_typical and function; 9.83 uA

Findings on the changed plan
----------------------------

The reviewer had the specification, the plan and the list of changes to
the plan, and
worked the cases by hand from kit device figures, with single-device ngspice
runs and a behavioural model of an ideal tri-state PFD. The clamp thresholds
against the 0.7 V end of the range, the zero of the replica loop at the fast
and slow corners, op2's output range at 0.7 V and 2.3 V, the 1 TOhm shunt and
the ideal pull figures were checked and hold. op2's margin with its larger
transconductance, op1's output-current limit and the leakage into OUT while
disabled were not checked by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, figure at typical
   * - C1
     - The FB-fast window followed the FB-slow window directly, so FB still
       lagged REF by up to a period at the change and the PFD pumped the wrong
       way for up to one beat. An ideal PFD read 0.28 Icp to 0.53 Icp with FB
       fast, depending on start phase, which can fail the 9 uA row.
     - serious
     - About one beat (10 and 12 FB cycles) is dropped after each change of
       frequency before the 1.02 us window.
     - rows function_typical and function; 9.83 uA (9.65 uA before the fix)
   * - C2
     - The phase grid (0.44 ns with FB slow, 0.36 ns with FB fast) still
       moves the ideal figure by about 1.8 % with the start phase, which uses
       0.36 uA of the margin at a 1.2 ns blind window.
     - minor
     - None. The bench keeps its grid aligned with a REF edge, so the figure
       is repeatable. The spread is stated here, and the lowest pull over the
       corners (9.79 uA at slow) is 0.79 uA above the limit.
     - rows function_typical and function
   * - C3
     - Gear integration biases a charge taken as the integral of a current:
       a switched test circuit with zero true net charge read 0.97 fC per
       cycle. In this circuit the default tolerance read +0.16 fC per cycle
       at 1.5 V against -0.03 fC with trapezoidal integration at reltol 1e-6.
     - serious
     - The charge bench runs with reltol 1e-5 (-0.02 fC per cycle at 1.5 V,
       53 s a run). The slope fit and the DC mismatch do not depend on a
       constant bias.
     - row charge; -0.26 fC to +0.57 fC per cycle at 0.7 V to 2.3 V, -0.49 fC
       to +0.57 fC over the corners
   * - C4
     - With N1 parked on OUT while EN is low, GP rising to VDD at the falling
       edge of EN pushes Cc times Vsg (2.1 pC to 2.6 pC) into the loop filter,
       a 45 mV to 55 mV step on OUT.
     - minor
     - None yet. OUT is at high impedance once disabled, and the step occurs
       only at the falling edge of EN, while the loop is off. A switch in
       series with Rz that opens before GP rises would keep the charge on Cc.
       The step is to be stated in the datasheet.
     - project row enable, after the fix of F1

Findings on the first transistor cut
------------------------------------

A reviewer read the netlists and benches of the first cut and ran single
decks of the schematic at the three corners and at ss, 2.97 V, 100 C and ff,
3.63 V, -20 C. No binding row had failed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - EN falling while locked pushed 1.8 pC to 2.7 pC into OUT, a 45 mV
       to 55 mV step on the bench filter, and re-enabling did not return
       it.
     - serious
     - A switch in series with Cc opens with EN, and every other shutdown
       switch runs from a late enable behind it (revised after E1 to E5).
       Leakage into OUT while disabled is stated in design_notes.rst.
     - project row enable (enable bench, every corner, 0.7 V, 1.5 V,
       2.3 V, at most 2 mV)
   * - F2
     - The phase-margin sweep started at 1 kHz, above op1's dominant pole,
       and passed its sign check by 0.01 degree.
     - serious
     - The sweep starts at 1 mHz, and the loop's sign is judged by Re(T)
       and \|T\| there.
     - rows pm_op1 and pm_op2; unit tests with a dominant pole below the
       old start and with positive feedback
   * - F3
     - With UP held and OUT slewing on the filter at the fast corner, the
       pump sources 21.0 uA against 19.8 uA static, the Cc current that the
       replica branch feeds through N1.
     - minor
     - None: it occurs during acquisition only.
     - datasheet figures slew.* (make datasheet): the source runs 6.5 % to
       7.5 % above its static current while OUT slews up
   * - F4
     - op2 holds DUMMY 40 mV to 76 mV off OUT with a whole pump current
       steered into it, and at ss, 2.97 V, 100 C and 0.7 V the main
       cascode then leaves saturation.
     - minor
     - None: in lock the error is under 0.2 mV. The figure, the cascode
       margin and the charge of the first pulses after acquisition are
       datasheet figures.
     - datasheet figures dummy.* and acquire.* (make datasheet): DUMMY
       49 mV to 74 mV off OUT, cascode margin 3.4 mV at the fast corner and
       -38 mV at ss, 2.97 V, 100 C (one scratch run), first pulses 23 fC to
       33 fC
   * - F5
     - The slope bench stepped back to back, so each step's window carried
       the previous one's tail, and ran at the default tolerance.
     - serious
     - Each step is followed by two in-phase cycles and fitted against
       Q(0) per sign, the worse sign is the figure, and the bench runs at
       reltol 1e-5.
     - row gain; unit tests of the per-sign fit in both orders
   * - F6
     - Stability was shown only with OUT forced by an ideal source. With UP
       held and OUT on the filter, op1's return ratio has an inner path
       through the main source and OUT.
     - minor
     - The stability bench also runs with UP held and DN held, OUT on the
       loop filter, and the rows take the worst state. That state set the
       margin at the fast corner and led to Rz of 14 kOhm.
     - rows pm_op1 and pm_op2 (five output voltages, three corners)

Findings on the compensation switch
-----------------------------------

The first repair of F1, a transmission gate between Rz and N1 with the other
shutdown switches on a late enable, went to a fresh reviewer with only the
specification, the plan and the list of changes to
the plan. The reviewer built the replica
loop from the plan with the kit's devices and behavioural stand-ins for op1,
op2 and the PFD, so its absolute figures are indicative. The gate itself
opened 1 ns to 2 ns before GP moved, and its own injection netted to 0.4 fC
or less over a toggle.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The plan's text put the N1 park on the late enable, so the park would
       still be closed for 1 ns to 2.2 ns when the gate closed on a node
       0.74 V to 0.95 V above OUT (up to 62 fC into OUT).
     - serious
     - The netlist already drove the park from EN. The plan's text now
       says so, and the park runs from the fast enable.
     - project row enable
   * - E2
     - The late enable moves the sinks and the source in two phases, so
       the replica sink drew 20 fC to 45 fC from OUT through the park at
       each falling edge (2.13 mV at ss, 100 C, 2.3 V in the reviewer's
       model).
     - serious
     - The replica switches open with EN from a fast inverter pair, so N1
       is cut off from both before either turns off.
     - project row enable
   * - E3
     - The node between Cc and Rz floats to OUT + Vsg, 0.28 V above VDD at
       ss, 2.3 V, and leaks through the gate and the park into OUT (6.5 nA
       at ss, 100 C, so 2 mV after 27 us of disable).
     - serious
     - A PMOS switch on the GP side of Cc keeps the floating plate inside
       the rails, and a transmission gate at N1 (after G2) keeps the pair
       away from OUT.
     - project row enable; leakage figure in design_notes.rst
   * - E4
     - The gate's resistance adds up to 12 % to Rz, which brings
       Rz + gate close to 1/gm1 + 1/gm_p at the slow corner, where the
       loop gain would flatten near unity.
     - minor
     - Checked on the circuit: with Rz of 13.4 kOhm and both switches the
       margin at the slow corner is 63.6 degrees or more (extracted).
     - rows pm_op1 at the slow corner
   * - E5
     - The plan states no EN edge rate; with 30 ns edges the reviewer's
       model moved OUT by about 3 mV.
     - minor
     - Every switch in core is now driven from the inverter on EN or from
       the fast and late inverters behind it, so that inverter squares a
       slow EN edge and the order holds. No run with slow EN edges has
       been made; the datasheet is to state the edge rate of the bench.
     - project row enable with the bench driver's edges; slow edges not
       covered

Findings on the revised compensation switches
---------------------------------------------

The revision (a PMOS switch between GP and Cc, the replica switches and the
park on EN, Rz of 14 kOhm) went to a second fresh reviewer with only the
specification, the plan and the list of changes to
the plan. The reviewer built the circuit
from the plan with real devices for the pump, switches, park and enable
chains, stand-ins for op1, op2, the PFD and the clamp, and compared each run
with an identical copy that was never disabled. Toggles with fast edges moved
OUT by 0.35 mV or less at every corner, glitches of 0.6 ns to 2.4 ns by
6.3 fC or less, and start-up from a discharged filter took 1.22 us to 1.40 us.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - EN with slow edges: the park and the compensation and replica
       switches share the same drive and conduct together while it
       crosses, and the late enable fires first on a slow rising edge.
       With 100 ns edges OUT moved by 3.1 mV at ff, 100 C, and with 1 us
       edges by 9 mV to 24 mV. 20 ns edges held.
     - serious
     - None in the circuit yet. EN is specified with edges of 20 ns or
       less (datasheet, Enable), as a CMOS output gives. A Schmitt input and
       non-overlapping phases for the park and the switches would lift the
       limit.
     - project row enable with the bench driver's edges; slow edges not
       covered by any run
   * - G2
     - The open GP switch leaks about 210 pA into the floating plate at
       ff, 100 C, and with Rz tied to N1 that current reached OUT through
       Cc and the park: 4.9 mV/ms, so 2 mV after 0.36 ms of disable.
     - serious
     - A transmission gate cuts Rz from N1 while disabled, so the floating
       pair has no path to OUT. Rz went to 13.4 kOhm to keep the same
       resistance between GP and N1.
     - leakage figure in design_notes.rst; project row enable (0.5 us
       disable); long disables not covered by any run
   * - G3
     - The plate does not keep its stored level when EN rises: the switch
       closes while GP is still held at VDD, the plate follows GP, and N1
       is kicked 0.5 V to 0.9 V above OUT before the loop settles in
       191 ns to 251 ns.
     - minor
     - The description of the enable order was corrected. The park is open
       by then, so the kick stays off OUT.
     - project row enable (settle_us 0.30 us to 0.40 us, extracted)
   * - G4
     - The switch adds 1.43 kOhm to 1.55 kOhm at the slow corners, and with
       Rz the loop gain flattens 2.3 dB above unity near 6 MHz at ss,
       -20 C, so the margin depends on op1 poles that the plan does not
       give.
     - minor
     - Checked on the circuit with the real op1: 63.6 degrees or more at
       the slow corner with both switches (extracted).
     - rows pm_op1 at the slow corner

Findings on the drawn and modelled design
-----------------------------------------

A reviewer read the layout scripts, the model, its fit and the datasheet, and
ran single benches and decks of its own beside them. No row of the
specification failed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, figure at typical
   * - M1
     - model_agreement compared the static curve that the fit copies with
       itself, and the model's gain of each sign differed from the
       transistors' isolated steps by -1.40 % to +1.94 % (fast), a step's
       charge by up to 0.44 fC. The transistors' two signs differ by up to
       2.2 % (typical, 2.3 V), which the model gave as 0.00006 %.
     - serious
     - The charge of each step is fitted from transistor step runs at seven
       voltages (steps of -1 ns, -50 ps, +50 ps and +1 ns in CI) and compared
       with transistor runs at 1.6 V and 2.1 V that the fit does not use.
       The static figures take the model's currents from steps beyond the
       table. The transistors' asymmetry is printed by the slope bench.
     - project rows model_gain, model_gain_typical and model_step_charge at
       every corner (CI run of 5bf9cb0: 0.32 % and 0.064 fC at typical,
       0.44 % and 0.086 fC at slow, the worst); stretch row asymmetry
       (2.14 %, typical, 2.3 V); make model-record, not yet run to the end
   * - M2
     - Near lock the transistors' incremental gain was 20.5 uA to 20.9 uA
       against the model's 19.72 uA, and the pull at 10 % frequency error
       differed by +4.4 % (FB fast) and -5.4 % (FB slow).
     - serious
     - Steps of 50 ps in the CI table (20 ps in the full table), a blind
       window for each input fitted by a bisection of transistor runs, and
       a lag of the replica node while OUT ramps (the FB-slow error, which
       the blind window does not explain).
     - project rows model_gain (50 ps steps) and model_pull (typical,
       unmet at 5.31 % in the CI run of 5bf9cb0: 10.24 uA against 10.82 uA
       with FB slow, 9.90 uA against 9.79 uA with FB fast); make
       model-record at slow and fast, not yet run to the end
   * - M3
     - The model gave full matched current at once after EN rose, held its
       0.5 V values below the table, and had no term for the charge after
       acquisition. The datasheet did not say so.
     - minor
     - A wake table played back for the first 30 pairs after EN, and the
       static table from 0 V to VDD. The datasheet's model section states
       what the model leaves out.
     - make model-record (wake at 1.1 V and 1.9 V against the transistors),
       not yet run to the end
   * - M4
     - The enable bench drove EN through the inverter driver, which squares
       a slow edge. With 20 ns edges at the pin the change across the toggle
       held (-0.71 mV, fast, 0.7 V), but the peak excursion of OUT reached
       -16.2 mV against the datasheet's worst of -12.9 mV.
     - minor
     - The row enable runs every output voltage twice, with EN through the
       driver (en_pin=0) and with 20 ns edges (10 % to 90 %) straight at
       the pin through 50 Ohm (en_pin=1). The peak is read until EN crosses
       half the supply again, and the datasheet quotes it for both cases.
     - project row enable (en_pin=0 and 1); with 20 ns edges at the pin
       at commit 1f593e9 (``signoff sim``, extracted): peak -14.2 mV,
       change -0.69 mV to 0.40 mV (-16.5 mV and -0.79 mV to -0.02 mV at
       fast)
   * - M5
     - The datasheet gave 1.3 fF of GP-to-N1 coupling; the extracted core
       has 4.5 fF around Rz.
     - minor
     - Corrected in the datasheet with the nets named (GP to rz_end
       3.21 fF, GP to N1 0.91 fF, cc_top to N1 0.31 fF, cc_top to rz_end
       0.11 fF).
     - extracted core of the typical corner
   * - M6
     - op1's input-pair, folding and cascode rows started and ended on live
       fingers against the guard ring, while core has dummies in every
       matched row.
     - minor
     - One dummy finger at each end of those rows, every terminal on the
       row's well (tailp for the PMOS input pair), and the same devices in
       netlist/op1.spice. op1 grew from 4055 um2 to 4475 um2 and its wiring
       from 291.5 fF to 319.1 fF.
     - ``signoff run signoff/op1.toml`` at d21851e: drc, lvs, pex, gain
       76.9 dB (fast) and its planted fault, SIGNOFF PASS. With the new
       extraction at typical (``signoff sim``, extracted): mismatch
       0.00011 %, mismatch_mc -2.76 % to 2.75 %, pm_op1 83.0 degrees and
       pm_op2 66.7 degrees (worst), charge -0.21 fC at 1.5 V
   * - M7
     - bench/record.py judged rows itself (judge, margin, worst) and
       audited signoff's verdicts against its own (compare_verdicts,
       check_exit), with tests of that judging.
     - serious
     - The records quote the spec/table.md, spec/values.csv and printed
       figures of each run, with its command, start and end, exit status,
       revision and the extracted blocks. A run that failed or left no
       table is listed as failed with the last lines of its log. The
       judging, the audit and their tests were removed.
     - tests/test_record.py; ``make pvt`` (runs of e4ca8e4),
       ``make crossed`` (8c4cefe) and ``make datasheet`` (2aee0e8),
       doc/pvt_record.rst, doc/crossed_record.rst and
       doc/datasheet_record.rst
   * - M8
     - The model bench ran its transients one after another, so its planted
       fault took 457 s of a CI run.
     - minor
     - The model bench runs its transistor runs as parallel processes of one
       thread each, at most eight at a time.
     - CI wall time in the README

Findings on the model change
----------------------------

Building the model showed that the charge of a long step moves with OUT where
op1 hands over between its input pairs, that the static figures could no
longer be read from steps inside the step table, and that the pull with FB
slow is set by the current that the replica loop adds while OUT ramps, for
which a lag term was tried. These changes went to a fresh reviewer with the
specification, the plan and a description of the change, who worked cases at
the corners with the project's own decks and a model testbench on the loop
filter.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The lag term counted a step's own ramp twice: the step table, fitted
       on the loop filter, already holds it, so a 1 ns step on the filter
       gained 1.07 % of 20 uA and 0.21 fC (typical, 1.5 V, 93 uA/V and
       20 ns). The comparison at a fixed OUT could not see it.
     - serious
     - The lag term was taken out of the model.
     - design_notes.rst, Pull with FB slow, three attempts; row model_pull
       unmet and in signoff/pending
   * - L2
     - The follower, sampled at the PFD events on the ripple of C2, turned
       the term negative while OUT climbed steadily, and doubled the error
       of the cycles with FB early (1.57 fC to 3.10 fC a cycle).
     - serious
     - As L1.
     - as L1
   * - L3
     - G and TAU could not be told apart from the held run: the residual
       was 6.29 fC at 45 ns and 6.42 fC at 70 ns, while the pull moved from
       -0.1 % to -1.3 %, and to -3.0 % at 20 ns.
     - serious
     - As L1. A term driven by the mean slope of OUT over whole cycles and
       fitted from two ramp rates would be identifiable; it was not built,
       because its fit runs do not fit in the CI time.
     - as L1
   * - L4
     - With rows at 0.7 V and 1.1 V, and at 1.9 V and 2.3 V, the fast
       corner's gain was 0.78 % and 0.76 % off at 0.8 V and 2.2 V, which CI
       did not compare. In CI the slow corner was also 0.58 % off at 2.1 V.
     - serious
     - The step table has a row every 0.2 V from 0.7 V to 2.3 V, and CI
       compares at 0.8 V, 1.6 V and 2.2 V.
     - rows model_gain and model_step_charge at every corner
   * - L5
     - Neither row can fail on an error of the short steps alone: a 50 ps
       step carries 0.25 % of the least-squares weight, and 0.2 fC is 20 %
       of its charge. CI compares only the table's own step sizes.
     - serious
     - The gain of each 50 ps step is printed and held by a stretch row at
       1 %, which it misses (the transistors' 50 ps charge moves by about
       0.05 fC between neighbouring rows). The whole table of make
       model-record is compared at step sizes between its own.
     - stretch row model_short_gain; make model-record, not yet run to the
       end
   * - L6
     - The static figures, taken from steps of 2 ns and 3 ns beyond the
       table, compare the static table with itself and cannot fail on the
       step table, W or the blind window.
     - minor
     - The rows' descriptions and the datasheet say so. The step table and
       W are held by model_gain and model_step_charge.
     - rows model_agreement, model_mismatch
   * - L7
     - CI went over its time aim: about 15,800 CPU s by count, 37 min.
     - serious
     - The lag fit was dropped, the step runs take one reference cycle and
       one tail cycle after steps under 100 ps, the pull comparison runs
       inside the model bench at typical, and the unit tests run beside the
       sign-off. The time that remains is given in the README.
     - CI wall time in the README

Review of the model as loop simulations use it
----------------------------------------------

A review ran the transistors where a PLL simulation uses the model and its
rows do not look (near lock, between the table's columns, with FB slow and
from a discharged filter, findings T1 to T6, which the model work that
follows takes up and which are not answered here), and weighed the cost of
CI (T7).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, figure
   * - T7
     - CI cost about 16,800 CPU s (90fb3e3), and a clean clone of eb56476
       took 48.8 min on 8 cores beside a review, about 140 min on a machine
       of 2 cores against CI's 120; the two faults of the model's path each
       reran the whole model bench.
     - serious
     - ``.ci/run`` prints its wall time and CPU seconds. Looser transient
       settings where the figures held, shorter settles, source stepping
       for the stability bench's operating points, the model bench fitting
       only the rows around its comparison voltages, its extra runs only on
       free cores, shared Verilator builds and transistor runs, and the two
       faults aimed at short benches; no row, corner, sample, limit or
       fault removed (design notes, CI cost).
     - ``.ci/run``'s own line: 9,921 CPU s and 22.9 min (20782b6); 10,724,
       10,316, 10,958 and 10,299 CPU s and 25.4, 23.0, 27.1 and 24.3 min
       (351d690, 19bcc4d, d0b7eed, 3964fda, with the host slower), against
       21,207 CPU s and
       53.1 min for eb56476. The 10,000 CPU s aim is not met by the last
       runs and stays open; 12,000 CPU s and 30 min are held
