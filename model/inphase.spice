needlepump model table, net charge per cycle and reset pulse with REF and FB in phase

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

* clocks behind 50 ohm and the bench driver
vref refs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rref refs refd 50
xdref refd ref vddd 0 driver
vfb fbs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver

xdut ref fb en ibias out vdd 0 needlepump
vsense out lfin 0
xlf lfin 0 lf
.ic v(out)={vout} v(lfin)={vout} v(xlf.mid)={vout}

* as in the charge bench, gear integration biases the charge by about 0.2 fc a
* cycle at the default tolerance
.option reltol=1e-5

.tran 1n @STOP@ 0 50p

.control
set num_threads=1
run
let cycle = 0
while cycle < @CYCLES@
  let start = 5n + cycle*20n - 5n
  let stop = start + 20n
  meas tran q integ i(vsense) from=$&start to=$&stop
  echo "$&cycle $&q" >> inphase_cycles.dat
  let cycle = cycle + 1
end

* reset pulse of the last cycle, where up and dn are both high
let vhalf = @vdd[dc] / 2
let after = 5n + (@CYCLES@ - 1)*20n - 5n
meas tran width_up trig v(xdut.up) val=$&vhalf td=$&after rise=1 targ v(xdut.up) val=$&vhalf td=$&after fall=1
meas tran width_dn trig v(xdut.dn) val=$&vhalf td=$&after rise=1 targ v(xdut.dn) val=$&vhalf td=$&after fall=1
echo "width_up $&width_up" > inphase_pulse.dat
echo "width_dn $&width_dn" >> inphase_pulse.dat
.endc

.end
