needlepump charge per cycle against phase step

.include netlist/needlepump.spice
.include netlist/lf.spice
.include bench/driver.spice

.param per=20n t0=5n settle=10

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}

vref refs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rref refs refd 50
xdref refd ref vddd 0 driver

* fb: in phase while settling, then one cycle at each step
vfb0 fb0 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per} {settle})
vfb1 fb1 fb0 pulse(0 {vdd} {t0+(settle+0)*per-1000p} 100p 100p {per/2-100p} {per} 1)
vfb2 fb2 fb1 pulse(0 {vdd} {t0+(settle+1)*per-500p} 100p 100p {per/2-100p} {per} 1)
vfb3 fb3 fb2 pulse(0 {vdd} {t0+(settle+2)*per-250p} 100p 100p {per/2-100p} {per} 1)
vfb4 fb4 fb3 pulse(0 {vdd} {t0+(settle+3)*per-100p} 100p 100p {per/2-100p} {per} 1)
vfb5 fb5 fb4 pulse(0 {vdd} {t0+(settle+4)*per+100p} 100p 100p {per/2-100p} {per} 1)
vfb6 fb6 fb5 pulse(0 {vdd} {t0+(settle+5)*per+250p} 100p 100p {per/2-100p} {per} 1)
vfb7 fb7 fb6 pulse(0 {vdd} {t0+(settle+6)*per+500p} 100p 100p {per/2-100p} {per} 1)
vfb8 fbs fb7 pulse(0 {vdd} {t0+(settle+7)*per+1000p} 100p 100p {per/2-100p} {per} 1)
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver

xdut ref fb en ibias out vdd 0 needlepump
vsense out lfin 0
xlf lfin 0 lf
.ic v(out)={vout} v(lfin)={vout} v(xlf.mid)={vout}

.tran 1n {t0+(settle+8)*per} 0 50p

.control
set num_threads=1
run
echo "* step_ps charge_c, window from 5 ns before to 15 ns after each ref edge" > slope.dat
let steps = vector(8)
let steps[0] = -1000
let steps[1] = -500
let steps[2] = -250
let steps[3] = -100
let steps[4] = 100
let steps[5] = 250
let steps[6] = 500
let steps[7] = 1000
let k = 0
while k < 8
  let start = 5n + (10 + k)*20n - 5n
  let stop = start + 20n
  unlet q
  meas tran q integ i(vsense) from=$&start to=$&stop
  let step = steps[k]
  echo "$&step $&q" >> slope.dat
  let k = k + 1
end
.endc

.end
