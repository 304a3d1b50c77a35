.subckt op2 INP INN OUT BIAS VDD VSS

* bias input, 5 ua at vov near 0.2 v
xbias BIAS BIAS VDD VDD sg13_hv_pmos w=20u l=2u ng=2

* nmos reference, 1 ua, same density as the nmos tail
xrefsrc vbn BIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xrefn vbn vbn VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* cascode gate biases, 1 ua each
* the long diodes run in strong inversion, which puts each cascode gate about
* 0.3 v beyond the cascode's own vgs and leaves that much across the device below
xncsrc vbnc BIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xncdiode vbnc vbnc VSS VSS sg13_hv_nmos w=1u l=8u ng=1
xpcsrc vbpc vbn VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xpcdiode vbpc vbpc VDD VDD sg13_hv_pmos w=1u l=4u ng=1

* tails, 26 ua each, which also sets the output drive above the full pump current
xtailp tailp BIAS VDD VDD sg13_hv_pmos w=104u l=2u ng=13
xtailn tailn vbn VSS VSS sg13_hv_nmos w=52u l=2u ng=6

* input pairs, weak inversion for gm
* the pmos wells sit on the tail so that the pmos pair still conducts at 2.3 v
xinnl foldtopl INP tailn VSS sg13_hv_nmos w=32u l=0.6u ng=4
xinnr foldtopr INN tailn VSS sg13_hv_nmos w=32u l=0.6u ng=4
xinpl foldbotl INP tailp tailp sg13_hv_pmos w=64u l=0.6u ng=8
xinpr foldbotr INN tailp tailp sg13_hv_pmos w=64u l=0.6u ng=8

* folding sources, 26 ua each, equal to the nmos tail so that no cascode cuts off
xtopl foldtopl BIAS VDD VDD sg13_hv_pmos w=104u l=2u ng=13
xtopr foldtopr BIAS VDD VDD sg13_hv_pmos w=104u l=2u ng=13

* cascodes, wide for low vdsat
xcasptl mirror vbpc foldtopl VDD sg13_hv_pmos w=100u l=1u ng=10
xcasptr OUT vbpc foldtopr VDD sg13_hv_pmos w=100u l=1u ng=10
xcasnl mirror vbnc foldbotl VSS sg13_hv_nmos w=50u l=1u ng=5
xcasnr OUT vbnc foldbotr VSS sg13_hv_nmos w=50u l=1u ng=5

* wide-swing mirror, 13 to 39 ua with common mode
xsinkl foldbotl mirror VSS VSS sg13_hv_nmos w=50u l=2u ng=5
xsinkr foldbotr mirror VSS VSS sg13_hv_nmos w=50u l=2u ng=5

* dominant pole and charge reservoir, 2 pf
xcload OUT VSS cap_cmim w=36.5u l=36.5u

.ends op2
