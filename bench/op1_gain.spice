op1 open-loop dc gain at a 1.5 v common mode

vdd vdd 0 {vdd}
ibias bias 0 5u
vinp inp 0 dc 1.5 ac 1

* gp level of the pump: a copy of the source pmos as diode at the pump current
xgp_reference gp_reference gp_reference vdd vdd sg13_hv_pmos w=40u l=2.5u ng=4
igp_reference gp_reference 0 20u

* output load as in core: both source gates, cc through rz to n1 at the output voltage
xsource source_drain out vdd vdd sg13_hv_pmos w=40u l=2.5u ng=4
xsource_replica n1 out vdd vdd sg13_hv_pmos w=40u l=2.5u ng=4
vsource_drain source_drain 0 1.5
vn1 n1 0 1.5
xcc out compensation cap_cmim w=41u l=41u
xrz compensation n1 0 rppd w=1u l=51.4u b=0

* feedback for the operating point only, which puts out at the gp level
* at 0.1 hz lfeedback and cfeedback pass about 1e-15 of out back to inn, and the
* gain there is within 0.01 db of that at 0.01 hz and at 10 hz
efeedback feedback 0 vol='v(out) - v(gp_reference) + 1.5'
lfeedback feedback inn 1e12
cfeedback inn 0 1e3

xop1 inp inn out bias vdd 0 op1

.control
set num_threads=1
ac dec 10 0.01 10
meas ac gain_db find vdb(out) at=0.1
.endc

.end
