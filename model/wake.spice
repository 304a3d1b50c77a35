needlepump model table, charge of the first cycles after EN rises, REF and FB in phase

.include @HEADER@
.include @CELLS@
.include @ROOT@/netlist/needlepump.spice
.include @ROOT@/netlist/lf.spice
.include @ROOT@/bench/driver.spice

* en rises at ten, the first ref and fb edges come lead later
.param vout=@VOUT@ per=20n ten=10n lead=10n

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ibias vdd ibias 20u

vref refs 0 pulse(0 {vdd} {ten+lead} 100p 100p {per/2-100p} {per})
rref refs refd 50
xdref refd ref vddd 0 driver
vfb fbs 0 pulse(0 {vdd} {ten+lead} 100p 100p {per/2-100p} {per})
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver
vens ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren ens end 50
xden end en vddd 0 driver

xdut ref fb en ibias out vdd 0 needlepump
vsense out lfin 0
xlf lfin 0 lf
.ic v(out)={vout} v(lfin)={vout} v(xlf.mid)={vout}

.option reltol=1e-4

.tran 1n @STOP@ 0 200p

* only the vectors that the measures read are kept, which takes about 4 % less CPU
* with eight runs side by side
.save i(vsense)

.control
set num_threads=1
run
@MEASURES@
.endc

.end
