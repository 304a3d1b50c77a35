needlepump first in-phase cycles after UP or DN was held for 20 reference cycles

.include netlist/needlepump.spice
.include netlist/lf.spice
.include bench/driver.spice

* the held clock starts in phase with the running one after 20 cycles, at tlock
.param per=20n t0=5n tlock={t0+20*per} cycles=33

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ven en 0 {vdd}

vclock clock 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
vlate late 0 pulse(0 {vdd} {tlock} 100p 100p {per/2-100p} {per})

* up held: REF runs, FB held low
ibias_up vdd ibias_up 20u
rref_up clock refd_up 50
xdref_up refd_up ref_up vddd 0 driver
rfb_up late fbd_up 50
xdfb_up fbd_up fb_up vddd 0 driver
xdut_up ref_up fb_up en ibias_up out_up vdd 0 needlepump
vsense_up out_up lfin_up 0
xlf_up lfin_up 0 lf

* dn held: FB runs, REF held low
ibias_dn vdd ibias_dn 20u
rref_dn late refd_dn 50
xdref_dn refd_dn ref_dn vddd 0 driver
rfb_dn clock fbd_dn 50
xdfb_dn fbd_dn fb_dn vddd 0 driver
xdut_dn ref_dn fb_dn en ibias_dn out_dn vdd 0 needlepump
vsense_dn out_dn lfin_dn 0
xlf_dn lfin_dn 0 lf

* each filter starts 0.18 v from vout against the held current, which the 8 pc of the
* held cycles make up, so that the in-phase cycles run near vout
.ic v(out_up)={vout-0.18} v(lfin_up)={vout-0.18} v(xlf_up.mid)={vout-0.18}
.ic v(out_dn)={vout+0.18} v(lfin_dn)={vout+0.18} v(xlf_dn.mid)={vout+0.18}

* charge integrals at the tolerance of the charge bench
* klu takes about a quarter off the run time here, and at typical and 1.5 v every
* cycle's charge moved by under 0.02 fc against sparse with a 50 ps step limit
.option reltol=1e-5 klu

.tran 1n {tlock+cycles*per+1n} 0 200p
.csparam per={per} tlock={tlock} cycles={cycles}

.control
set num_threads=1
set wr_singlescale
save vsense_up#branch vsense_dn#branch out_up out_dn xdut_up.dummy xdut_dn.dummy
run

* in-phase cycles from one edge of the clocks to the next
echo "* cycle charge_up_c charge_dn_c" > acquire_cycles.dat
let cycle = 1
while cycle <= cycles
  let start = tlock + (cycle - 1)*per
  let stop = start + per
  meas tran charge_up integ i(vsense_up) from=$&start to=$&stop
  meas tran charge_dn integ i(vsense_dn) from=$&start to=$&stop
  echo "$&cycle $&charge_up $&charge_dn" >> acquire_cycles.dat
  unlet charge_up charge_dn
  let cycle = cycle + 1
end

echo "lock_s $&tlock" > acquire.dat
echo "period_s $&per" >> acquire.dat

* dummy error on the 1 ns grid of tstep
let error_up = v(xdut_up.dummy) - v(out_up)
let error_dn = v(xdut_dn.dummy) - v(out_dn)
linearize error_up error_dn
wrdata acquire_error.dat error_up error_dn
.endc

.end
