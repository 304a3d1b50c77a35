needlepump pump current while OUT slews on the loop filter, UP held and DN held

.include netlist/lf.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

* up held: source to OUT, sink to DUMMY
ibias_up vdd ibias_up 20u
xcore_up vdd 0 0 vdd out_up dummy_up gp_up n1_up ibias_up en bias1_up bias2_up vdd 0 core
xop1_up n1_up out_up gp_up bias1_up vdd 0 op1
xop2_up out_up dummy_up dummy_up bias2_up vdd 0 op2
vsense_up out_up lfin_up 0
xlf_up lfin_up 0 lf

* dn held: sink to OUT, source to DUMMY
ibias_dn vdd ibias_dn 20u
xcore_dn 0 vdd vdd 0 out_dn dummy_dn gp_dn n1_dn ibias_dn en bias1_dn bias2_dn vdd 0 core
xop1_dn n1_dn out_dn gp_dn bias1_dn vdd 0 op1
xop2_dn out_dn dummy_dn dummy_dn bias2_dn vdd 0 op2
vsense_dn out_dn lfin_dn 0
xlf_dn lfin_dn 0 lf

* static sweep source, cut off for the transient
vforce force 0 1.5
vstatic_up static_up force 0
rforce_up out_up static_up 1
vstatic_dn static_dn force 0
rforce_dn out_dn static_dn 1

* c1 starts 0.18 v off OUT, the drop of its share of the pump current across r1, so
* that OUT ramps from the first step rather than jumping by that drop through the
* first measure window
.ic v(out_up)=0.6 v(lfin_up)=0.6 v(xlf_up.mid)=0.42
.ic v(out_dn)=2.4 v(lfin_dn)=2.4 v(xlf_dn.mid)=2.58

.tran 5n 4.6u

.control
set num_threads=1
set wr_singlescale

dc vforce 0.6 2.4 0.01
wrdata slew_static.dat i(vstatic_up) i(vstatic_dn)

alter rforce_up = 1e15
alter rforce_dn = 1e15
run

* windows of 100 mv of OUT around each point
let lag_up = v(out_up) - v(n1_up)
let lag_dn = v(out_dn) - v(n1_dn)
echo "* direction voltage_v start_s stop_s current_a lag_v" > slew.dat
foreach point 0.7 1.5 2.3
  let low = $point - 0.05
  let high = $point + 0.05
  meas tran start when v(out_up)=$&low rise=1
  meas tran stop when v(out_up)=$&high rise=1
  meas tran current avg i(vsense_up) from=$&start to=$&stop
  meas tran lag avg lag_up from=$&start to=$&stop
  echo "1 $point $&start $&stop $&current $&lag" >> slew.dat
  unlet start stop current lag
  meas tran start when v(out_dn)=$&high fall=1
  meas tran stop when v(out_dn)=$&low fall=1
  meas tran current avg i(vsense_dn) from=$&start to=$&stop
  meas tran lag avg lag_dn from=$&start to=$&stop
  echo "-1 $point $&start $&stop $&current $&lag" >> slew.dat
  unlet start stop current lag
end
.endc

.end
