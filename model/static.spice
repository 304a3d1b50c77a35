needlepump model table, static pump currents against output voltage

.include @HEADER@
.include @CELLS@

vdd vdd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}

* switches held static: source to OUT, sink to DUMMY
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

* the transient takes OUT from 0.5 v to 0 v and back up at 0.05 v/us, so that the start-up
* clamp is met as a loop rising from a discharged filter meets it. the dc operating point
* at 0 v does not converge, because the clamp has two states there
vout out 0 dc 1.5 pwl(0 0.5 5u 0 6u 0 16u 0.5)

xcore up upb dn dnb out dummy gp n1 ibias en bias1 bias2 vdd 0 core
xop1 n1 out gp bias1 vdd 0 op1
xop2 out dummy dummy bias2 vdd 0 op2

* at the default tolerance the transient below 0.5 v stopped at 0.27 v on a circuit whose
* replica source was 0.5 um short
.option reltol=1e-4

.control
set num_threads=1
let vsupply = @vdd[dc]

* the fit's grid from vdd down to 0.5 v, its rising ramp below, and the fine grid that
* only the comparison uses
dc vout @VDD@ 0.5 -@STEP@
wrdata static_up_high.dat i(vout)
@RAMP_UP@
dc vout 0.5 2.5 0.05
wrdata static_up_fine.dat i(vout)

alter @vup[dc] = 0
alter @vupb[dc] = vsupply
alter @vdn[dc] = vsupply
alter @vdnb[dc] = 0
dc vout @VDD@ 0.5 -@STEP@
wrdata static_dn_high.dat i(vout)
@RAMP_DN@
dc vout 0.5 2.5 0.05
wrdata static_dn_fine.dat i(vout)
.endc

.end
