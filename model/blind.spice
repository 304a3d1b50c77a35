needlepump model table, one edge soon after a completed pair, taken or lost

.include @HEADER@
.include @CELLS@
.include @ROOT@/netlist/needlepump.spice
.include @ROOT@/bench/driver.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}

* the first input rises, falls and rises again @GAP@ after the second input's edge
vref refs 0 pwl(@REF@)
rref refs refd 50
xdref refd ref vddd 0 driver
vfb fbs 0 pwl(@FB@)
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver

xdut ref fb en ibias out vdd 0 needlepump
vout out 0 1.5

.tran 1n @STOP@ 0 50p

* only the vectors that the measures read are kept, which takes about 4 % less CPU
* with eight runs side by side
.save v(xdut.up) v(xdut.dn)

.control
set num_threads=1
run
meas tran flag find v(xdut.@FLAG@) at=@PROBE@
echo "flag_v $&flag" > blind.dat
echo "vdd_v $&@vdd[dc]" >> blind.dat
.endc

.end
