Changes to the plan
===================

The circuit follows the block plan, with the changes below. They were made
while the first transistor cut was brought up at the typical, slow and fast
corners, and were then read by a fresh review (design_review.rst, findings C1
to C4). The dropped beat in the frequency-detection bench and the tolerance of
the charge bench are the fixes of its findings C1 and C3.

Figures here are of the schematic. Those of single blocks are from scratch
runs of one block at a corner, and the power figure is from the CI run named
in the README.

op2 carries the full pump current
   op2 runs 26 uA tails and folding sources, about 88 uA from VDD with its
   5 uA bias, in place of about 60 uA. Whenever UP is held for whole reference
   periods (start-up from a discharged filter, acquisition far from lock, and
   the static mismatch bench) the sink pulls the full Icp out of DUMMY, and a
   folded cascode can source no more than its folding current. With 16 uA the
   DUMMY node fell to about 0.34 V with OUT at 1.5 V. At 26 uA op2 holds DUMMY
   within 76 mV of OUT at 20 uA in either direction, at every corner and every
   output voltage from 0.7 V to 2.3 V. The power budget of the plan rises by
   about 28 uA at 3.3 V to about 0.93 mW with the start-up detector, against
   the 1.1 mW limit. The power bench reads 0.80 mW at typical.

Miller capacitor for the measured op1
   op1 reaches 96 uS to 139 uS of transconductance over its input range, not
   the 190 uS that the plan assumed where both input pairs conduct. Cc is
   2.5 pF (cap_cmim) in series with Rz (rppd, 13.4 kOhm since the change
   below).

Start-up clamp detector
   A PMOS comparator with a 1.25 uA tail compares OUT with a one-sixteenth
   copy of the sink stack's drain node (about 0.4 V), with its OUT side a
   quarter of the reference side. A second detector load is dropped while the
   clamp is on, which gives the hysteresis. While it is on, GP is tied to a
   PMOS diode equal to the source, on a 20 uA copy of IBIAS. The clamp engages
   below 0.30 V to 0.33 V and releases above 0.35 V to 0.39 V over the corners
   (ss and ff at both temperature ends included). The comparator input is a
   gate, so nothing is drawn from OUT.

N1 parked while disabled
   With EN low, a transmission gate ties N1 to OUT. op1 then does not have to
   slew N1 back from a rail after EN rises, which cut the settling of GP after
   enable from about 1.2 us to 0.45 us to 0.8 us over the corners.

Compensation switches and enable order
   Cc and Rz are cut off on both sides while disabled: a PMOS switch (8 um by
   0.4 um) ties the top plate of Cc to GP, and a transmission gate (NMOS 4 um
   by 0.45 um, PMOS 8 um by 0.4 um) ties the far end of Rz to N1. Both open as
   soon as EN falls. The replica switches, which used to be tied on, now open
   with EN as well, and the N1 park (a transmission gate to OUT) closes with
   EN. All other shutdown switches (GP pulled to VDD, the mirror gate line,
   the cascode and clamp bias) run from a late enable, two long-channel
   inverters (NMOS 0.5 um and PMOS 1 um wide, 2 um long) a few nanoseconds
   behind EN. When EN falls, Cc and N1 are therefore cut off before GP rises
   and before the replica source and sink turn off one after the other. Cc
   keeps the voltage across it. Leakage of the open GP switch lifts the
   floating pair towards VDD, but it cannot reach N1 or OUT. While disabled,
   N1 sits on OUT through the park. When EN rises, the switches close while GP
   is still held at VDD, so N1 is kicked by up to about 0.9 V and op1 settles
   the replica loop in 0.30 us to 0.40 us over the corners. The park is open
   by then, so the kick does not reach OUT. Every switch in core is driven
   from the inverter on EN (enb) or from the inverters behind it: a fast one
   of twice its width (en_fast) and the late pair. EN must have edges of
   20 ns or less, because a slower edge lets the park and the compensation
   and replica switches conduct together. Rz is 13.4 kOhm (rppd), about
   1.7/gm_p at typical, and the two switches add 1 kOhm to 3 kOhm in series
   over the corners and output range.

Frequency-detection bench
   The whole-circuit bench runs FB at 46/51 and then at 56/51 of the REF
   frequency. After each change of frequency about one beat (10 and 12 FB
   cycles, about 220 ns) is dropped, because the state left by the previous
   frequency clears only at the next cycle slip. The current into the loop
   filter is then averaged over 51 REF cycles (1.02 us), one whole period of
   the edge pattern. The phases of FB against REF lie 0.44 ns (FB slow) and
   0.36 ns (FB fast) apart over the whole period. The ideal pull is 0.549 Icp
   with FB slow and 0.545 Icp with FB fast, uniform in phase. Where the grid
   of phases starts still moves the ideal figure by about 1.8 %.

Charge bench tolerance
   The in-phase charge is an integral of the current into the loop filter.
   Gear integration at the default tolerance biases such an integral, by
   about 0.2 fC a cycle in this circuit, so the charge bench runs with a
   relative tolerance of 1e-5, within 0.01 fC a cycle of trapezoidal
   integration at 1e-6.

Simulator options
   Every bench runs with Gear integration and a 1 TOhm shunt on every node
   (3.6 pA at most, 2e-7 of Icp).
   With the default trapezoidal method the pump current alternates by about
   1.4 % from one time step to the next. Without the shunt the operating point
   at ss, 2.97 V, -20 C with OUT at 0.7 V fails, because nodes between two off
   transistors have no DC path at that temperature.
