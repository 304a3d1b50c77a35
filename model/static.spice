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

vout out 0 1.5

xcore up upb dn dnb out dummy gp n1 ibias en bias1 bias2 vdd 0 core
xop1 n1 out gp bias1 vdd 0 op1
xop2 out dummy dummy bias2 vdd 0 op2

.control
set num_threads=1
let vsupply = @vdd[dc]

* the fit's coarse grid, then the fine grid that only the comparison uses
dc vout 0.5 2.5 0.2
wrdata static_up_coarse.dat i(vout)
dc vout 0.5 2.5 0.05
wrdata static_up_fine.dat i(vout)

alter @vup[dc] = 0
alter @vupb[dc] = vsupply
alter @vdn[dc] = vsupply
alter @vdnb[dc] = 0
dc vout 0.5 2.5 0.2
wrdata static_dn_coarse.dat i(vout)
dc vout 0.5 2.5 0.05
wrdata static_dn_fine.dat i(vout)
.endc

.end
