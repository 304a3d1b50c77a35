needlepump enable toggle in mid-operation, REF and FB in phase

.include netlist/needlepump.spice
.include netlist/lf.spice
.include bench/driver.spice

* en falls between two ref edges after three cycles, stays low for toff, and the run
* ends trest after it rises
.param per=20n t0=5n tfall={t0+3*per+10n} toff=0.5u trest=1u
.param trise={tfall+toff}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

vref refs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
vfb fbs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})

ibias vdd ibias 20u
rref refs refd 50
xdref refd ref vddd 0 driver
rfb fbs fbd 50
xdfb fbd fb vddd 0 driver

* en_pin=0 drives EN through the bench driver, which squares the edge. en_pin=1 puts
* linear ramps of 25 ns (20 ns from 10 % to 90 %), the slowest edge that EN allows,
* straight on the pin through the source's 50 ohm
.if (en_pin == 1)
vens ens 0 pwl(0 {vdd} {tfall} {vdd} {tfall+25n} 0 {trise} 0 {trise+25n} {vdd})
ren ens en 50
.else
vens ens 0 pwl(0 {vdd} {tfall} {vdd} {tfall+100p} 0 {trise} 0 {trise+100p} {vdd})
ren ens end 50
xden end en vddd 0 driver
.endif

xdut ref fb en ibias out vdd 0 needlepump
vsense out lfin 0
xlf lfin 0 lf
.ic v(out)={vout} v(lfin)={vout} v(xlf.mid)={vout}

* twice the default truncation tolerance, with en falling after three cycles, moved the
* 18 figures by -0.03 mv to +0.11 mv against the default and eight cycles; a tolerance of
* 20 moved them by up to 0.31 mv. a step limit above 1 ns stops some runs at a clock edge
* with "timestep too small"
.option trtol=14
.tran 1n {trise+trest}
* en_pin is passed on here as well, because signoff looks for {en_pin} and .if takes no braces
.csparam per={per} t0={t0} tfall={tfall} trise={trise} trest={trest} en_pin={en_pin}

* only the vectors that the measures read are kept, which takes about 4 % less CPU
* with eight runs side by side
.save v(en) v(out) v(xlf.mid) i(vsense)

.control
set num_threads=1
run

* filter level from c1's node, over whole cycles: the last before en falls, the last of
* the run, and the one drift_cycles before it, which gives the drift in phase
let drift_cycles = 20
let before = tfall - per
let finish = trise + trest
let after = finish - per
let drift_start = after - drift_cycles*per
let drift_stop = drift_start + per
meas tran out_before avg v(xlf.mid) from=$&before to=$&tfall
meas tran out_after avg v(xlf.mid) from=$&after to=$&finish
meas tran out_drift avg v(xlf.mid) from=$&drift_start to=$&drift_stop
let half = @vdd[dc]/2
meas tran en_fall when v(en)=$&half fall=1
meas tran en_rise when v(en)=$&half rise=1
* the excursion runs until EN at the pin crosses half the supply again, which a slow
* edge puts 12.5 ns after trise
meas tran out_high max v(out) from=$&tfall to=$&en_rise
meas tran out_low min v(out) from=$&tfall to=$&en_rise
let change = out_after - out_before
let drift = out_after - out_drift
* the first read ends at en falling and the last at trest after en rises, so trest/per
* enabled cycles lie between their middles
let enabled_cycles = trest/per
echo "en_fall_s $&en_fall" > enable.dat
echo "en_rise_s $&en_rise" >> enable.dat
echo "out_before_v $&out_before" >> enable.dat
echo "out_high_v $&out_high" >> enable.dat
echo "out_low_v $&out_low" >> enable.dat
echo "change_v $&change" >> enable.dat
echo "drift_v $&drift" >> enable.dat
echo "drift_cycles $&drift_cycles" >> enable.dat
echo "enabled_cycles $&enabled_cycles" >> enable.dat

* charge per cycle from the first ref edge after en rises to the end
echo "* window_end_s charge_c, windows from 5 ns before each ref edge" > enable_cycles.dat
let cycle = ceil((trise - t0)/per)
let last = floor((finish - t0 + 5n)/per) - 1
while cycle <= last
  let start = t0 + cycle*per - 5n
  let stop = start + per
  meas tran q integ i(vsense) from=$&start to=$&stop
  echo "$&stop $&q" >> enable_cycles.dat
  unlet q
  let cycle = cycle + 1
end
.endc

.end
