needlepump leakage into OUT while disabled, EN, REF and FB low

.include netlist/needlepump.spice
.include bench/driver.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ibias vdd ibias 20u

vens ens 0 0
ren ens end 50
xden end en vddd 0 driver
vref refs 0 0
rref refs refd 50
xdref refd ref vddd 0 driver
vfb fbs 0 0
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver

xdut ref fb en ibias out vdd 0 needlepump
vout out 0 {vout}

* a bare node at the same voltage, whose source carries only the shunt that the
* simulator hangs on every node, so that it can be taken off the current into OUT
vshunt shunt 0 {vout}

* the shunt is raised from the 1 tohm of the other benches. N1 and the inner gate node
* of every transistor on OUT or N1 each carry one, and at 1 tohm they draw about 16 pa
* per volt from OUT, comparable to the leakage. 100 tohm still converges at -20 c, 1 pohm
* does not
.option rshunt=1e14

.tran 10n 1u

.control
set num_threads=1
run
meas tran out_current avg i(vout) from=800n to=1u
meas tran shunt_current avg i(vshunt) from=800n to=1u
echo "out_current_a $&out_current" > leak.dat
echo "shunt_current_a $&shunt_current" >> leak.dat
.endc

.end
