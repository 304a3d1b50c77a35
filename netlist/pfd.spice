.subckt pfd REF FB EN UP UPB DN DNB VDD VSS

* up flip-flop
* arm latch, the master stage with D tied high
* it is set while REF is low and cleared by reset while REF is high
* minimum length and about 1 um, it only drives its own keeper and the state gate
xup_arm_pclk arm_up REF VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xup_arm_preset up_arm_pmid reset VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xup_arm_phold arm_up arm_up_b up_arm_pmid VDD sg13_hv_pmos w=1u l=0.4u ng=1
xup_arm_nclk arm_up REF up_arm_nmid VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
xup_arm_nreset up_arm_nmid reset VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
xup_arm_nhold up_arm_nmid arm_up_b VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
xup_armb_p arm_up_b arm_up VDD VDD sg13_hv_pmos w=0.8u l=0.4u ng=1
xup_armb_n arm_up_b arm_up VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* state gate, 1 um stacks for a clock-to-q near 0.25 ns
xup_state_pclk up_state_pmid REF VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xup_state_parm up_state_pmid arm_up VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xup_state_phold state_up_b q_up up_state_pmid VDD sg13_hv_pmos w=1u l=0.4u ng=1
xup_state_nclk state_up_b REF up_state_nmid VSS sg13_hv_nmos w=1u l=0.45u ng=1
xup_state_narm up_state_nmid arm_up VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xup_state_nhold state_up_b q_up VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* output to the converter, 2 um series pmos for the rising edge
xup_q_preset up_q_pmid reset VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xup_q_pstate q_up state_up_b up_q_pmid VDD sg13_hv_pmos w=2u l=0.4u ng=1
xup_q_nreset q_up reset VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xup_q_nstate q_up state_up_b VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1

* output to the reset logic
* a separate copy of the gate above, because the load of a nand input depends on the other
* flip-flop and would skew q_up by 20 ps to 30 ps for a late edge
xup_copy_preset up_copy_pmid reset VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xup_copy_pstate q_up_copy state_up_b up_copy_pmid VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xup_copy_nreset q_up_copy reset VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
xup_copy_nstate q_up_copy state_up_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
cw_q_up_copy q_up_copy VSS 2f

* down flip-flop, sized as the up flip-flop
* arm latch
xdn_arm_pclk arm_dn FB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xdn_arm_preset dn_arm_pmid reset VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xdn_arm_phold arm_dn arm_dn_b dn_arm_pmid VDD sg13_hv_pmos w=1u l=0.4u ng=1
xdn_arm_nclk arm_dn FB dn_arm_nmid VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
xdn_arm_nreset dn_arm_nmid reset VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
xdn_arm_nhold dn_arm_nmid arm_dn_b VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
xdn_armb_p arm_dn_b arm_dn VDD VDD sg13_hv_pmos w=0.8u l=0.4u ng=1
xdn_armb_n arm_dn_b arm_dn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* state gate
xdn_state_pclk dn_state_pmid FB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xdn_state_parm dn_state_pmid arm_dn VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xdn_state_phold state_dn_b q_dn dn_state_pmid VDD sg13_hv_pmos w=1u l=0.4u ng=1
xdn_state_nclk state_dn_b FB dn_state_nmid VSS sg13_hv_nmos w=1u l=0.45u ng=1
xdn_state_narm dn_state_nmid arm_dn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xdn_state_nhold state_dn_b q_dn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* output to the converter
xdn_q_preset dn_q_pmid reset VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xdn_q_pstate q_dn state_dn_b dn_q_pmid VDD sg13_hv_pmos w=2u l=0.4u ng=1
xdn_q_nreset q_dn reset VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xdn_q_nstate q_dn state_dn_b VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1

* output to the reset logic
xdn_copy_preset dn_copy_pmid reset VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xdn_copy_pstate q_dn_copy state_dn_b dn_copy_pmid VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xdn_copy_nreset q_dn_copy reset VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
xdn_copy_nstate q_dn_copy state_dn_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
cw_q_dn_copy q_dn_copy VSS 2f

* both set, 1 um into the 4 um reset pmos
xboth_pup both_b q_up_copy VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xboth_pdn both_b q_dn_copy VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xboth_nup both_b q_up_copy both_nmid VSS sg13_hv_nmos w=1u l=0.45u ng=1
xboth_ndn both_nmid q_dn_copy VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* assertion delay
* a weak copy of the gate above, so both_b_late falls about 40 ps later than both_b
* and the series reset pmos finishes the delay
xlate_pup both_b_late q_up_copy VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
xlate_pdn both_b_late q_dn_copy VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
xlate_nup both_b_late q_up_copy late_nmid VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xlate_ndn late_nmid q_dn_copy VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* reset
* reset rises only once both_b and both_b_late are low and falls as soon as both_b rises
* EN low holds it high
* the series pmos and the weak copy are sized together for a 0.5 ns pulse at the slow corner
xreset_pnow reset_pmid both_b VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xreset_plate reset both_b_late reset_pmid VDD sg13_hv_pmos w=4u l=0.4u ng=1
xreset_pen reset EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xreset_nnow reset both_b reset_nmid VSS sg13_hv_nmos w=1u l=0.45u ng=1
xreset_nlate reset both_b_late reset_nmid VSS sg13_hv_nmos w=1u l=0.45u ng=1
xreset_nen reset_nmid EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
cw_reset reset VSS 3f

* up converter
* true path, first stage sized so that both paths take the same time
xup_first_p up_gate q_up VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
xup_first_n up_gate q_up VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1

* complement path, three stages
xupb_first_p upb_first q_up VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xupb_first_n upb_first q_up VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xupb_second_p upb_gate upb_first VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
xupb_second_n upb_gate upb_first VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1

* alignment pair, about a third of the stages that drive it
xup_align_p upb_gate up_gate VDD VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
xup_align_n upb_gate up_gate VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xupb_align_p up_gate upb_gate VDD VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
xupb_align_n up_gate upb_gate VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* output drivers, 40 ff in about 0.2 ns
xup_out_p UP up_gate VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xup_out_n UP up_gate VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xupb_out_p UPB upb_gate VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xupb_out_n UPB upb_gate VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* down converter, identical to the up converter so that UP and DN are delayed alike
* true path
xdn_first_p dn_gate q_dn VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
xdn_first_n dn_gate q_dn VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1

* complement path, three stages
xdnb_first_p dnb_first q_dn VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xdnb_first_n dnb_first q_dn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xdnb_second_p dnb_gate dnb_first VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
xdnb_second_n dnb_gate dnb_first VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1

* alignment pair
xdn_align_p dnb_gate dn_gate VDD VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
xdn_align_n dnb_gate dn_gate VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xdnb_align_p dn_gate dnb_gate VDD VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
xdnb_align_n dn_gate dnb_gate VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* output drivers
xdn_out_p DN dn_gate VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xdn_out_n DN dn_gate VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xdnb_out_p DNB dnb_gate VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xdnb_out_n DNB dnb_gate VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

.ends pfd
