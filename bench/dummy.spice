needlepump dummy node error with a whole pump current steered to DUMMY

vdd vdd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}

* up held: source to OUT, sink to DUMMY
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

vout out 0 1.5

xcore up upb dn dnb out dummy gp n1 ibias en bias1 bias2 vdd 0 core
xop1 n1 out gp bias1 vdd 0 op1
xop2 out dummy dummy bias2 vdd 0 op2

* copy of the main cascode at the bias of the one in the core
* the extracted core splits the cascode into unnamed fingers, so its vdsat is read
* from this copy, which sits on ideal followers and draws nothing from the core
egate probe_gate 0 xcore.cascode_gate 0 1
edrain probe_drain 0 xcore.sink_drain 0 1
esource probe_source 0 xcore.sink_mid 0 1
xprobe probe_drain probe_gate probe_source 0 sg13_hv_nmos w=40u l=1u ng=4

.control
set num_threads=1
set wr_singlescale
let vsupply = @vdd[dc]
save dummy out xcore.sink_drain xcore.sink_mid @n.xprobe.nsg13_hv_nmos[vdss]

dc vout 0.7 2.3 0.05
let vds = v(xcore.sink_drain) - v(xcore.sink_mid)
let vdsat = @n.xprobe.nsg13_hv_nmos[vdss]
wrdata dummy_up.dat v(dummy) vds vdsat

* dn held: sink to OUT, source to DUMMY
alter @vup[dc] = 0
alter @vupb[dc] = vsupply
alter @vdn[dc] = vsupply
alter @vdnb[dc] = 0
dc vout 0.7 2.3 0.05
let vds = v(xcore.sink_drain) - v(xcore.sink_mid)
let vdsat = @n.xprobe.nsg13_hv_nmos[vdss]
wrdata dummy_dn.dat v(dummy) vds vdsat
.endc

.end
