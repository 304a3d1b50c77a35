needlepump replica loop and dummy buffer stability, double injection

vdd vdd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}

* idle switch state between pump pulses
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

vout out 0 {vout}

xcore up upb dn dnb out dummy gp n1 ibias en bias1 bias2 vdd 0 core

* op1 loop broken at its non-inverting input
vprobe1 inp1 n1 dc 0 ac 0
iinj1 0 n1 dc 0 ac 0
xop1 inp1 out gp bias1 vdd 0 op1

* op2 loop broken at its inverting input
vprobe2 inn2 dummy dc 0 ac 0
iinj2 0 dummy dc 0 ac 0
xop2 out inn2 dummy bias2 vdd 0 op2

* estimated wire loads, as at the top level
cw_gp gp 0 10f
cw_n1 n1 0 6f
cw_dummy dummy 0 8f

.control
set num_threads=1

alter @vprobe1[acmag] = 1
ac dec 40 1k 1g
wrdata op1_voltage.dat v(n1) v(inp1)
alter @vprobe1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 1k 1g
wrdata op1_current.dat i(vprobe1)
alter @iinj1[acmag] = 0

alter @vprobe2[acmag] = 1
ac dec 40 1k 1g
wrdata op2_voltage.dat v(dummy) v(inn2)
alter @vprobe2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 1k 1g
wrdata op2_current.dat i(vprobe2)
.endc

.end
