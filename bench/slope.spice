needlepump charge per cycle against phase step, steps isolated by in-phase cycles

.include netlist/needlepump.spice
.include netlist/lf.spice
.include bench/driver.spice

* first: cycle of the first step, after two cycles to settle and two in-phase reference cycles
* gap: in-phase cycles after each step, which catch its tail and keep it out of the next
* step. at slow and 2.3 v a third cycle would move the slope by a further 0.13 %
.param per=20n t0=5n first=4 gap=2
.param span={(1+gap)*per}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}

vref refs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rref refs refd 50
xdref refd ref vddd 0 driver

* fb in phase up to the first step, then per step one shifted cycle and gap cycles in phase
vfb0 fb0 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per} {first})
vstep1 fb1 fb0 pulse(0 {vdd} {t0+first*per+0*span-1000p} 100p 100p {per/2-100p} {per} 1)
vgap1 fb2 fb1 pulse(0 {vdd} {t0+(first+1)*per+0*span} 100p 100p {per/2-100p} {per} {gap})
vstep2 fb3 fb2 pulse(0 {vdd} {t0+first*per+1*span-500p} 100p 100p {per/2-100p} {per} 1)
vgap2 fb4 fb3 pulse(0 {vdd} {t0+(first+1)*per+1*span} 100p 100p {per/2-100p} {per} {gap})
vstep3 fb5 fb4 pulse(0 {vdd} {t0+first*per+2*span-250p} 100p 100p {per/2-100p} {per} 1)
vgap3 fb6 fb5 pulse(0 {vdd} {t0+(first+1)*per+2*span} 100p 100p {per/2-100p} {per} {gap})
vstep4 fb7 fb6 pulse(0 {vdd} {t0+first*per+3*span-100p} 100p 100p {per/2-100p} {per} 1)
vgap4 fb8 fb7 pulse(0 {vdd} {t0+(first+1)*per+3*span} 100p 100p {per/2-100p} {per} {gap})
vstep5 fb9 fb8 pulse(0 {vdd} {t0+first*per+4*span+100p} 100p 100p {per/2-100p} {per} 1)
vgap5 fb10 fb9 pulse(0 {vdd} {t0+(first+1)*per+4*span} 100p 100p {per/2-100p} {per} {gap})
vstep6 fb11 fb10 pulse(0 {vdd} {t0+first*per+5*span+250p} 100p 100p {per/2-100p} {per} 1)
vgap6 fb12 fb11 pulse(0 {vdd} {t0+(first+1)*per+5*span} 100p 100p {per/2-100p} {per} {gap})
vstep7 fb13 fb12 pulse(0 {vdd} {t0+first*per+6*span+500p} 100p 100p {per/2-100p} {per} 1)
vgap7 fb14 fb13 pulse(0 {vdd} {t0+(first+1)*per+6*span} 100p 100p {per/2-100p} {per} {gap})
vstep8 fb15 fb14 pulse(0 {vdd} {t0+first*per+7*span+1000p} 100p 100p {per/2-100p} {per} 1)
vgap8 fbs fb15 pulse(0 {vdd} {t0+(first+1)*per+7*span} 100p 100p {per/2-100p} {per} {gap})
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver

xdut ref fb en ibias out vdd 0 needlepump
vsense out lfin 0
xlf lfin 0 lf
.ic v(out)={vout} v(lfin)={vout} v(xlf.mid)={vout}

* charge integrals: the charge tolerance, not the relative one, sets the error of the small
* switch-node charges, which at the default chgtol of 10 fc scatter each step by a few
* hundredths of a femtocoulomb. with chgtol 1e-15, reltol 3e-4 keeps every gain within
* 0.042 ua of 1e-5 and 50 ps, and the worst corner's within 0.021 ua; 1e-3 moved it by
* 0.087 ua. the step limit stays at 200 ps, because at 1 ns a step run of the model bench
* stopped at a clock edge with "timestep too small", and 500 ps saved only 5 %
.option reltol=3e-4 chgtol=1e-15

.tran 1n {t0+first*per+8*span} 0 200p
.csparam per={per} t0={t0} first={first} span={span}

* only the vectors that the measures read are kept, which takes about 4 % less CPU
* with eight runs side by side
.save i(vsense)

.control
set num_threads=1
run

echo "* step_ps charge_c cycles, windows from 5 ns before a ref edge" > slope.dat

* in-phase reference cycles
let cycle = first - 2
while cycle < first
  let start = t0 + cycle*per - 5n
  let stop = start + per
  meas tran q integ i(vsense) from=$&start to=$&stop
  echo "0 $&q 1" >> slope.dat
  unlet q
  let cycle = cycle + 1
end

* each step with the in-phase cycles after it
let steps = vector(8)
let steps[0] = -1000
let steps[1] = -500
let steps[2] = -250
let steps[3] = -100
let steps[4] = 100
let steps[5] = 250
let steps[6] = 500
let steps[7] = 1000
let cycles = span/per
let k = 0
while k < 8
  let start = t0 + first*per + k*span - 5n
  let stop = start + span
  meas tran q integ i(vsense) from=$&start to=$&stop
  let step = steps[k]
  echo "$&step $&q $&cycles" >> slope.dat
  unlet q
  let k = k + 1
end
.endc

.end
