needlepump supply power, REF and FB in phase at 50 MHz

.include netlist/needlepump.spice
.include netlist/lf.spice
.include bench/driver.spice

.param per=20n t0=5n

* the drivers have their own supply, so vdd carries the ip and its 20 ua reference
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}

vref refs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rref refs refd 50
xdref refd ref vddd 0 driver
vfb fbs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver

xdut ref fb en ibias out vdd 0 needlepump
xlf out 0 lf
.ic v(out)=1.5 v(xlf.mid)=1.5

* three cycles to settle, then ten
.tran 1n {t0+13*per} 0 200p

* only the vectors that the measures read are kept, which takes about 4 % less CPU
* with eight runs side by side
.save i(vdd)

.control
set num_threads=1
run
let start = 5n + 3*20n - 5n
let stop = start + 10*20n
meas tran iavg avg i(vdd) from=$&start to=$&stop
let vsupply = @vdd[dc]
echo "vdd_current_a $&iavg" > power.dat
echo "vdd_v $&vsupply" >> power.dat
.endc

.end
