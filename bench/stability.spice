needlepump replica loop and dummy buffer stability, double injection in three switch states

.include netlist/lf.spice

* op1 loop broken at its output, which every path back to op1 passes: with the
* source steered to OUT, GP reaches op1 through N1 and through OUT as well. a break
* at N1 would leave the path through OUT closed, and that path alone is unstable
* op2 loop broken at its inverting input
.subckt loops UP UPB DN DNB OUT GP GPO N1 DUMMY INN2 IBIAS EN VDD VSS
xcore UP UPB DN DNB OUT DUMMY GP N1 IBIAS EN bias1 bias2 VDD VSS core
xop1 N1 OUT GPO bias1 VDD VSS op1
xop2 OUT INN2 DUMMY bias2 VDD VSS op2

* estimated wire loads, as at the top level
cw_gp GP VSS 10f
cw_n1 N1 VSS 6f
cw_dummy DUMMY VSS 8f
cw_out OUT VSS 10f
.ends loops

vdd vdd 0 {vdd}
ven en 0 {vdd}

* idle between pump pulses: both currents steered to DUMMY, OUT forced
ibias_idle vdd ibias_idle 20u
vout out_idle 0 {vout}
xidle 0 vdd 0 vdd out_idle gp_idle gpo_idle n1_idle dummy_idle inn2_idle ibias_idle en vdd 0 loops

* UP held and DN held, OUT on the loop filter
* the inductor sets OUT's operating point, and the resistor across it damps a slow
* runaway: with the source on OUT the replica loop gives the pump a negative output
* conductance (the sink's, about 23 nanosiemens at fast and 0.7 v), which 5 meg
* outweighs about nine times. above 10 khz the filter is over ten times lower in
* impedance than either, near op1's crossover some hundreds of times, and the margin
* moves by under 0.01 degree from 3 meg to 10 meg
ibias_up vdd ibias_up 20u
vhold_up hold_up 0 {vout}
lhold_up out_up hold_up 1meg
rhold_up out_up hold_up 5meg
xlf_up out_up 0 lf
xup vdd 0 0 vdd out_up gp_up gpo_up n1_up dummy_up inn2_up ibias_up en vdd 0 loops

ibias_dn vdd ibias_dn 20u
vhold_dn hold_dn 0 {vout}
lhold_dn out_dn hold_dn 1meg
rhold_dn out_dn hold_dn 5meg
xlf_dn out_dn 0 lf
xdn 0 vdd vdd 0 out_dn gp_dn gpo_dn n1_dn dummy_dn inn2_dn ibias_dn en vdd 0 loops

* probes, one pair per loop and state
vprobe1_idle gp_idle gpo_idle dc 0 ac 0
iinj1_idle 0 gpo_idle dc 0 ac 0
vprobe1_up gp_up gpo_up dc 0 ac 0
iinj1_up 0 gpo_up dc 0 ac 0
vprobe1_dn gp_dn gpo_dn dc 0 ac 0
iinj1_dn 0 gpo_dn dc 0 ac 0

vprobe2_idle inn2_idle dummy_idle dc 0 ac 0
iinj2_idle 0 dummy_idle dc 0 ac 0
vprobe2_up inn2_up dummy_up dc 0 ac 0
iinj2_up 0 dummy_up dc 0 ac 0
vprobe2_dn inn2_dn dummy_dn dc 0 ac 0
iinj2_dn 0 dummy_dn dc 0 ac 0

* each ac analysis solves the operating point anew. gmin stepping takes about 2,000
* iterations of the three copies for it, source stepping under half as many, and the
* margins move by under 0.02 degree between the two (typical, 1.5 v)
.option gminsteps=0

.control
set num_threads=1

* the three copies share only ideal sources, so they are injected together
* the sweep starts more than two decades below the dominant pole of op1 (near 0.2 hz)
alter @vprobe1_idle[acmag] = 1
alter @vprobe1_up[acmag] = 1
alter @vprobe1_dn[acmag] = 1
ac dec 20 1m 1g
wrdata op1_idle_voltage.dat v(gpo_idle) v(gp_idle)
wrdata op1_up_voltage.dat v(gpo_up) v(gp_up)
wrdata op1_dn_voltage.dat v(gpo_dn) v(gp_dn)
alter @vprobe1_idle[acmag] = 0
alter @vprobe1_up[acmag] = 0
alter @vprobe1_dn[acmag] = 0

alter @iinj1_idle[acmag] = 1
alter @iinj1_up[acmag] = 1
alter @iinj1_dn[acmag] = 1
ac dec 20 1m 1g
wrdata op1_idle_current.dat i(vprobe1_idle)
wrdata op1_up_current.dat i(vprobe1_up)
wrdata op1_dn_current.dat i(vprobe1_dn)
alter @iinj1_idle[acmag] = 0
alter @iinj1_up[acmag] = 0
alter @iinj1_dn[acmag] = 0

alter @vprobe2_idle[acmag] = 1
alter @vprobe2_up[acmag] = 1
alter @vprobe2_dn[acmag] = 1
ac dec 20 1m 1g
wrdata op2_idle_voltage.dat v(dummy_idle) v(inn2_idle)
wrdata op2_up_voltage.dat v(dummy_up) v(inn2_up)
wrdata op2_dn_voltage.dat v(dummy_dn) v(inn2_dn)
alter @vprobe2_idle[acmag] = 0
alter @vprobe2_up[acmag] = 0
alter @vprobe2_dn[acmag] = 0

alter @iinj2_idle[acmag] = 1
alter @iinj2_up[acmag] = 1
alter @iinj2_dn[acmag] = 1
ac dec 20 1m 1g
wrdata op2_idle_current.dat i(vprobe2_idle)
wrdata op2_up_current.dat i(vprobe2_up)
wrdata op2_dn_current.dat i(vprobe2_dn)
.endc

.end
