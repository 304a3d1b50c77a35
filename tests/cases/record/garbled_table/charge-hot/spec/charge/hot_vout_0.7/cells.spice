* The cells of bench charge
* amp, extracted by Magic
.subckt amp INP INN OUT VDD VSS
X0 OUT INP VSS VSS sg13_hv_nmos w=1u l=1u
.ends
* pfd
.subckt pfd REF FB UP DN VDD VSS
X0 UP REF VDD VDD sg13_hv_pmos w=1u l=1u
.ends
