needlepump model table, charge of every cycle with FB stepped against REF

.include @HEADER@
.include @CELLS@
.include @ROOT@/netlist/needlepump.spice
.include @ROOT@/netlist/lf.spice
.include @ROOT@/bench/driver.spice

.param vout=@VOUT@ per=20n t0=5n

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}

* clocks behind 50 ohm and the bench driver; fb carries the steps of the run
vref refs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rref refs refd 50
xdref refd ref vddd 0 driver
vfb fbs 0 pwl(@FB@)
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver

xdut ref fb en ibias out vdd 0 needlepump
vsense out lfin 0
xlf lfin 0 lf
.ic v(out)={vout} v(lfin)={vout} v(xlf.mid)={vout}

* reltol 1e-4 and a 200 ps step limit move each cycle's charge by about 0.03 fc
* against 1e-5 and 50 ps, alike in every cycle, at half the run time. twice the default
* truncation tolerance leaves a step's excess within 0.06 fc of 1e-5 and 50 ps, as the
* default does (typical and slow, 1.6 v and 2.2 v)
.option reltol=1e-4 trtol=14

.tran 1n @STOP@ 0 200p

* only the vectors that the measures read are kept, which takes about 4 % less CPU
* with eight runs side by side
.save i(vsense) v(xdut.up) v(xdut.dn)

.control
set num_threads=1
run
@MEASURES@

* reset pulse of the last reference cycle, where up and dn are both high
let vhalf = @vdd[dc] / 2
let after = @PULSE@
meas tran width_up trig v(xdut.up) val=$&vhalf td=$&after rise=1 targ v(xdut.up) val=$&vhalf td=$&after fall=1
meas tran width_dn trig v(xdut.dn) val=$&vhalf td=$&after rise=1 targ v(xdut.dn) val=$&vhalf td=$&after fall=1
echo "width_up $&width_up" > steps_pulse.dat
echo "width_dn $&width_dn" >> steps_pulse.dat
.endc

.end
