.subckt core UP UPB DN DNB OUT DUMMY GP N1 IBIAS EN BIAS1 BIAS2 VDD VSS

* enable inverter, minimum size
xen_p enb EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xen_n enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* fast enable for the compensation and replica switches and the n1 park, twice the
* minimum inverter for a sharp edge into about 15 fF of switch gates
xen_fast_p en_fast enb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=2
xen_fast_n en_fast enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* late enable, a few ns behind EN, long channels for the delay
* every shutdown switch but the compensation switches, the replica switches and the
* n1 park runs from it, so that cc and n1 are cut off before gp starts to rise
xlate_p en_late enb VDD VDD sg13_hv_pmos w=1u l=2u ng=1
xlate_n en_late enb VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
xlateb_p enb_late en_late VDD VDD sg13_hv_pmos w=1u l=2u ng=1
xlateb_n enb_late en_late VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1

* reference diode, equal to the sinks for a 1:1 mirror
* the mirror devices are drawn in one array of 6 um fingers, so each 24 um device has four
xreference IBIAS IBIAS VSS VSS sg13_hv_nmos w=24u l=4u ng=4

* mirror gate line switches, minimum size
* only the gate line is switched, so the diode keeps taking the bench current while disabled
xmirror_pass IBIAS en_late mirror_gate VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmirror_off mirror_gate enb_late VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* cascode bias, one eighth of the sink (2.5 ua)
* the long diode puts the cascode sources, and so the sink drains, near 0.4 v
xcascode_bias_sink bias_pmos mirror_gate VSS VSS sg13_hv_nmos w=3u l=4u ng=1
xcascode_bias_diode bias_pmos bias_pmos VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xcascode_bias_source cascode_gate bias_pmos VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xcascode_diode cascode_gate cascode_gate VSS VSS sg13_hv_nmos w=1u l=7u ng=1
xbias_pmos_off bias_pmos en_late VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xcascode_off cascode_gate enb_late VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* sink drain copy for the clamp, one sixteenth of the sink stack (1.25 ua)
* its drain goes to vdd rather than to the bias diode to avoid a zero-current state
xreference_cascode VDD cascode_gate sink_reference VSS sg13_hv_nmos w=2.5u l=1u ng=1
xreference_sink sink_reference mirror_gate VSS VSS sg13_hv_nmos w=1.5u l=4u ng=1

* ota bias outputs, one quarter of the sink (5 ua), one finger of the mirror array
xbias1 BIAS1 mirror_gate VSS VSS sg13_hv_nmos w=6u l=4u ng=1
xbias2 BIAS2 mirror_gate VSS VSS sg13_hv_nmos w=6u l=4u ng=1

* main sink, vov about 0.3 v at gm/id 7, 96 um2, and cascode at vov 0.15 v
xsink sink_mid mirror_gate VSS VSS sg13_hv_nmos w=24u l=4u ng=4
xcascode sink_drain cascode_gate sink_mid VSS sg13_hv_nmos w=40u l=1u ng=4

* main source, gm/id 6.3, 100 um2
xsource source_drain GP VDD VDD sg13_hv_pmos w=40u l=2.5u ng=4

* steering switches, small for low injection
xup_out OUT UPB source_drain VDD sg13_hv_pmos w=4u l=0.4u ng=1
xup_dummy DUMMY UP source_drain VDD sg13_hv_pmos w=4u l=0.4u ng=1
xdn_out OUT DN sink_drain VSS sg13_hv_nmos w=2u l=0.45u ng=1
xdn_dummy DUMMY DNB sink_drain VSS sg13_hv_nmos w=2u l=0.45u ng=1

* replica branch, each device a copy of its main one
* the replica switches open with EN, so that n1 sees neither the source nor the sink
* while they turn off one after the other
xsource_replica replica_source_drain GP VDD VDD sg13_hv_pmos w=40u l=2.5u ng=4
xup_replica N1 enb replica_source_drain VDD sg13_hv_pmos w=4u l=0.4u ng=1
xdn_replica N1 en_fast replica_sink_drain VSS sg13_hv_nmos w=2u l=0.45u ng=1
xcascode_replica replica_sink_drain cascode_gate replica_sink_mid VSS sg13_hv_nmos w=40u l=1u ng=4
xsink_replica replica_sink_mid mirror_gate VSS VSS sg13_hv_nmos w=24u l=4u ng=4

* miller compensation, 2.5 pf and 13.4 kohm
* rz is about 1.7/gm of the source, and the two switches below add 1 kohm to 3 kohm;
* that holds the margin at the fast corner with up held on the loop filter and stays
* below 1/gm1 + 1/gm of the source at the slow corner, where the loop gain would
* flatten near unity
xcc cc_top compensation cap_cmim w=41u l=41u
xrz compensation rz_end VSS rppd w=1u l=51.4u b=0

* compensation switches, open while disabled, so that cc keeps its charge while gp
* rises to vdd and the leakage that lifts the floating plate cannot reach n1 and out
* gp sits 1 v or more above vss, so a pmos alone conducts there, 0.6 kohm to 1.5 kohm
* n1 spans the output range, so its side needs both devices, 0.4 kohm to 1.4 kohm
xcomp_p cc_top enb GP VDD sg13_hv_pmos w=8u l=0.4u ng=1
xcomp_n1_n rz_end en_fast N1 VSS sg13_hv_nmos w=4u l=0.45u ng=1
xcomp_n1_p rz_end enb N1 VDD sg13_hv_pmos w=8u l=0.4u ng=1

* sources off while disabled, minimum size
* n1 is parked at out meanwhile, so that op1 need not slew it back from the rail after enable
xgp_off GP en_late VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xpark_n N1 enb OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpark_p N1 en_fast OUT VDD sg13_hv_pmos w=1u l=0.4u ng=1

* start-up comparator, 1.25 ua tail
* the out side is a quarter of the reference side, so it trips below the sink drain copy
xcomparator_tail comparator_tail bias_pmos VDD VDD sg13_hv_pmos w=2u l=2u ng=1
xcomparator_out detect OUT comparator_tail VDD sg13_hv_pmos w=1u l=1u ng=1
xcomparator_reference VSS sink_reference comparator_tail VDD sg13_hv_pmos w=4u l=1u ng=1

* detect loads, 0.55 ua and 0.2 ua
* the second load is dropped while the clamp is on, which gives the hysteresis
* detect rests low with no current, which keeps the clamp off while the operating point is searched
xdetect_load detect mirror_gate VSS VSS sg13_hv_nmos w=1u l=6u ng=1
xdetect_load_extra load_extra mirror_gate VSS VSS sg13_hv_nmos w=1u l=16u ng=1
xdetect_load_switch detect clampb load_extra VSS sg13_hv_nmos w=1u l=0.45u ng=1
xdetect_off detect enb_late VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* clamp logic
* detect swings only up to the comparator tail, so it drives an nmos against a 10 ua load that flows only while clamping
xclampb_load clampb bias_pmos VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xclampb_n clampb detect VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
xclampb_off clampb en_late VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xclamp_p clamp clampb VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xclamp_n clamp clampb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* start-up clamp, a copy of the source as diode on a copy of the reference (20 ua)
* the diode source is shorted to gp while the clamp is off to avoid a floating node
xclamp_enable clamp_source clampb VDD VDD sg13_hv_pmos w=10u l=0.4u ng=1
xclamp_short clamp_source clamp GP VDD sg13_hv_pmos w=1u l=0.4u ng=1
xclamp_diode GP GP clamp_source VDD sg13_hv_pmos w=40u l=2.5u ng=4
xclamp_switch GP clamp clamp_sink VSS sg13_hv_nmos w=4u l=0.45u ng=1
xclamp_sink clamp_sink mirror_gate VSS VSS sg13_hv_nmos w=24u l=4u ng=4
.ends core
