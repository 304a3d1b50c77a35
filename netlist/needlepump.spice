* needlepump top level: pfd, pump core and the two replica amplifiers

.subckt needlepump REF FB EN IBIAS OUT VDD VSS
xpfd REF FB EN up upb dn dnb VDD VSS pfd
xcore up upb dn dnb OUT dummy gp n1 IBIAS EN bias1 bias2 VDD VSS core
xop1 n1 OUT gp bias1 VDD VSS op1
xop2 OUT dummy dummy bias2 VDD VSS op2

* estimated wire loads between blocks, about 0.2 ff/um of metal2
cw_up up VSS 8f
cw_upb upb VSS 8f
cw_dn dn VSS 8f
cw_dnb dnb VSS 8f
cw_gp gp VSS 10f
cw_n1 n1 VSS 6f
cw_dummy dummy VSS 8f
cw_out OUT VSS 10f
cw_bias1 bias1 VSS 6f
cw_bias2 bias2 VSS 6f
.ends needlepump
