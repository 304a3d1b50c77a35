needlepump start-up from a discharged loop filter

.include netlist/needlepump.spice
.include netlist/lf.spice
.include bench/driver.spice

.param per=20n t0=5n ten=50n

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ibias vdd ibias 20u

* en through the bench driver as well
vens ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren ens end 50
xden end en vddd 0 driver

* ref running, fb held low
vref refs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rref refs refd 50
xdref refd ref vddd 0 driver
vfb fbs 0 0
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver

xdut ref fb en ibias out vdd 0 needlepump
xlf out 0 lf
.ic v(out)=0 v(xlf.mid)=0

* the run stops once OUT is past 0.7 v, and otherwise ends 3.15 us after EN rises, just
* past the 3 us limit, so that a slower start leaves no crossing to measure and voids the run
* a truncation tolerance of 20, about three times the default, with a 1 ns step limit
* moves the rise by under 1 ns against the default and 500 ps (typical and slow). with a
* 2 ns step limit one run of ten stopped at a clock edge with "timestep too small"
.option trtol=20
.tran 1n 3.2u 0 1n

* only the vectors that the measures read are kept, which takes about 4 % less CPU
* with eight runs side by side
.save v(en) v(out)

.control
set num_threads=1
stop when v(out) > 0.71
run
let half = @vdd[dc]/2
meas tran ten when v(en)=$&half rise=1
meas tran tout when v(out)=0.7 rise=1
echo "enable_s $&ten" > startup.dat
echo "cross_s $&tout" >> startup.dat
.endc

.end
