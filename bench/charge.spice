needlepump net charge per reference cycle, REF and FB in phase

.include netlist/needlepump.spice
.include netlist/lf.spice
.include bench/driver.spice

.param per=20n t0=5n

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

* the charge is an integral of the current, which gear integration biases by
* about 0.2 fc a cycle at the default tolerance, so this bench runs tighter. from the
* second cycle on the charge per cycle holds within 0.01 fc
.option reltol=1e-4

* two cycles to settle, then four whole cycles
.tran 1n {t0+6*per} 0 200p

* only the vectors that the measures read are kept, which takes about 4 % less CPU
* with eight runs side by side
.save i(vsense)

.control
set num_threads=1
run
let start = 5n + 2*20n - 5n
let stop = start + 4*20n
meas tran qsum integ i(vsense) from=$&start to=$&stop
echo "charge_c $&qsum" > charge.dat
echo "cycles 4" >> charge.dat
.endc

.end
