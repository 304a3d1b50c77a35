* second-order loop filter, bench load of OUT
* zero near 400 khz from r1 and c1, pole near 4.4 mhz with c2

.subckt lf IN VSS
* r1, 10 kohm
xr1 IN mid VSS rppd w=1u l=38.6u b=0
* c1, 40 pf at 1.5 ff/um2
xc1 mid VSS cap_cmim w=163u l=163.4u
* c2, 4 pf
xc2 IN VSS cap_cmim w=51.6u l=51.6u
.ends lf
