core replica copies against the main branch at 1.5 v

vdd vdd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}

* source to out, sink to dummy
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

vout out 0 1.5
vdummy dummy 0 1.5
vn1 n1 0 1.5
vbias1 bias1 0 1.5
vbias2 bias2 0 1.5

* gp from the bench in place of op1
vgp gp 0 {vdd}

xcore up upb dn dnb out dummy gp n1 ibias en bias1 bias2 vdd 0 core

.control
set num_threads=1
let supply = @vdd[dc]

* gp at vdd: sources off, both sinks alone
op
let sink = -i(vdummy)
let replica_sink = -i(vn1)
set sink_value = $&sink
set replica_sink_value = $&replica_sink

* gp where the replica source carries the replica sink current, as op1 sets it
let sweep_start = supply / 4
dc vgp $&sweep_start $&supply 0.01
meas dc gp_servo when i(vn1)=0
set gp_value = $&gp_servo
alter vgp dc = $gp_value
op
let source = i(vout)
let replica_source = $replica_sink_value + i(vn1)
let source_pct = 100 * (source / replica_source - 1)
let sink_pct = 100 * ($sink_value / $replica_sink_value - 1)
let copy_pct = abs(source_pct) + abs(sink_pct)
print replica_source
print source_pct
print sink_pct
print copy_pct
.endc

.end
