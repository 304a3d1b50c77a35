needlepump whole circuit, frequency detection with FB 10 % slow, then 10 % fast

.include netlist/needlepump.spice
.include netlist/lf.spice
.include bench/driver.spice

* 46 and then 56 fb cycles against 51 ref cycles, so each window covers every phase
* about one beat (10 and 12 fb cycles) is dropped after each change of frequency,
* because the state left by the previous frequency takes one cycle slip to clear
.param per=20n t0=5n settle=5
.param perslow={per*51/46} perfast={per*51/56}
.param t1={t0+settle*per} t2={t1+56*perslow}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}

vref refs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rref refs refd 50
xdref refd ref vddd 0 driver

vfb0 fb0 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per} {settle})
vfb1 fb1 fb0 pulse(0 {vdd} {t1} 100p 100p {perslow/2-100p} {perslow} 56)
vfb2 fbs fb1 pulse(0 {vdd} {t2} 100p 100p {perfast/2-100p} {perfast} 68)
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver

xdut ref fb en ibias out vdd 0 needlepump
vsense out lfin 0
xlf lfin 0 lf
.ic v(out)=1.5 v(lfin)=1.5 v(xlf.mid)=1.5

* a truncation tolerance of 20, about three times the default, and a 1 ns step limit
* move the pull of the row, the smaller sign, by under 0.01 ua against the default and
* 200 ps (typical and slow), and the larger pull with FB slow by 0.04 ua (typical)
.option trtol=20
.tran 1n {t2+68*perfast} 0 1n

* only the vectors that the measures read are kept, which takes about 4 % less CPU
* with eight runs side by side
.save i(vsense)

.control
set num_threads=1
run
let per = 20n
let window = 51*per
let t1 = 5n + 5*per
let t2 = t1 + 56*per*51/46
let start1 = t1 + 10*per*51/46 - 2n
let start2 = t2 + 12*per*51/56 - 2n
let stop1 = start1 + window
let stop2 = start2 + window
meas tran qslow integ i(vsense) from=$&start1 to=$&stop1
meas tran qfast integ i(vsense) from=$&start2 to=$&stop2
echo "charge_slow_c $&qslow" > top.dat
echo "charge_fast_c $&qfast" >> top.dat
echo "window_s $&window" >> top.dat
.endc

.end
