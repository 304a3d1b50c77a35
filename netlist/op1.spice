.subckt op1 INP INN OUT BIAS VDD VSS

* bias input, 5 ua at vov near 0.2 v
xbias BIAS BIAS VDD VDD sg13_hv_pmos w=20u l=2u ng=2

* nmos reference, 1 ua, same density as the nmos tail
xrefsrc vbn BIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xrefn vbn vbn VSS VSS sg13_hv_nmos w=2u l=2u ng=2

* cascode gate biases, 1 ua each
* the long diodes run in strong inversion, which puts each cascode gate about
* 0.3 v beyond the cascode's own vgs and leaves that much across the device below
xncsrc vbnc BIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xncdiode vbnc vbnc VSS VSS sg13_hv_nmos w=1u l=8u ng=1
xpcsrc vbpc vbn VSS VSS sg13_hv_nmos w=2u l=2u ng=2
xpcdiode vbpc vbpc VDD VDD sg13_hv_pmos w=1u l=4u ng=1

* tails, 6 ua each
xtailp tailp BIAS VDD VDD sg13_hv_pmos w=24u l=2u ng=6
xtailn tailn vbn VSS VSS sg13_hv_nmos w=12u l=2u ng=2

* input pairs, weak inversion for gm
* the pmos wells sit on the tail so that the pmos pair still conducts at 2.3 v
xinnl foldtopl INP tailn VSS sg13_hv_nmos w=12u l=0.6u ng=2
xinnr foldtopr INN tailn VSS sg13_hv_nmos w=12u l=0.6u ng=2
xinpl foldbotl INP tailp tailp sg13_hv_pmos w=24u l=0.6u ng=4
xinpr foldbotr INN tailp tailp sg13_hv_pmos w=24u l=0.6u ng=4

* folding sources, 5 ua each at 0.2 v vdsat for the output swing
xtopl foldtopl BIAS VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xtopr foldtopr BIAS VDD VDD sg13_hv_pmos w=20u l=2u ng=2

* cascodes, wide for low vdsat
xcasptl mirror vbpc foldtopl VDD sg13_hv_pmos w=20u l=1u ng=2
xcasptr OUT vbpc foldtopr VDD sg13_hv_pmos w=20u l=1u ng=2
xcasnl mirror vbnc foldbotl VSS sg13_hv_nmos w=10u l=1u ng=2
xcasnr OUT vbnc foldbotr VSS sg13_hv_nmos w=10u l=1u ng=2

* wide-swing mirror, 2 to 8 ua with common mode
xsinkl foldbotl mirror VSS VSS sg13_hv_nmos w=10u l=2u ng=2
xsinkr foldbotr mirror VSS VSS sg13_hv_nmos w=10u l=2u ng=2

* dummy end fingers of the matched rows, every terminal on the row's well
xfold_end VDD VDD VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xcasp_end VDD VDD VDD VDD sg13_hv_pmos w=20u l=1u ng=2
xinp_end tailp tailp tailp tailp sg13_hv_pmos w=12u l=0.6u ng=2
xinn_end VSS VSS VSS VSS sg13_hv_nmos w=12u l=2u ng=2
xsink_end VSS VSS VSS VSS sg13_hv_nmos w=5u l=2u ng=1
xcasn_end VSS VSS VSS VSS sg13_hv_nmos w=5u l=1u ng=1

.ends op1
