* Phase sampler

.subckt phase_sampler vddd vssd ref
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ tap6 tap10 count0 count1 count2 count3 count4 count5
+ code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 code12 code13 code14 code15
+ count_early0 count_early1 count_early2 count_early3 count_early4 count_early5
+ count_late0 count_late1 count_late2 count_late3 count_late4 count_late5
+ ref_clock

* ref tree, one root and four equal branches of four flops
* clkbuf_4 root sharpens the 300 ps input edge and drives four branches, the logic clock and the two retiming leaves
* clkbuf_4 branches drive four flop clocks (34 fF) and wire with edges near 50 ps
xref_root ref vssd vssd vddd vddd ref_root sky130_fd_sc_hd__clkbuf_4
xref_branch0 ref_root vssd vssd vddd vddd ref_branch0 sky130_fd_sc_hd__clkbuf_4
xref_branch1 ref_root vssd vssd vddd vddd ref_branch1 sky130_fd_sc_hd__clkbuf_4
xref_branch2 ref_root vssd vssd vddd vddd ref_branch2 sky130_fd_sc_hd__clkbuf_4
xref_branch3 ref_root vssd vssd vddd vddd ref_branch3 sky130_fd_sc_hd__clkbuf_4

* wire estimate
cref_root ref_root vssd 6f
cref_branch0 ref_branch0 vssd 8f
cref_branch1 ref_branch1 vssd 8f
cref_branch2 ref_branch2 vssd 8f
cref_branch3 ref_branch3 vssd 8f

* phase flops
* Flops k and k+8 share a branch, so the two flops of a complementary pair
* sample at the same instant and branch skew cannot split a boundary pair.
xflop0 vddd vssd ref_branch0 phase0 phase8 code0 code_n0 sa_flop
xflop1 vddd vssd ref_branch1 phase1 phase9 code1 code_n1 sa_flop
xflop2 vddd vssd ref_branch2 phase2 phase10 code2 code_n2 sa_flop
xflop3 vddd vssd ref_branch3 phase3 phase11 code3 code_n3 sa_flop
xflop4 vddd vssd ref_branch0 phase4 phase12 code4 code_n4 sa_flop
xflop5 vddd vssd ref_branch1 phase5 phase13 code5 code_n5 sa_flop
xflop6 vddd vssd ref_branch2 phase6 phase14 code6 code_n6 sa_flop
xflop7 vddd vssd ref_branch3 phase7 phase15 code7 code_n7 sa_flop
xflop8 vddd vssd ref_branch0 phase8 phase0 code8 code_n8 sa_flop
xflop9 vddd vssd ref_branch1 phase9 phase1 code9 code_n9 sa_flop
xflop10 vddd vssd ref_branch2 phase10 phase2 code10 code_n10 sa_flop
xflop11 vddd vssd ref_branch3 phase11 phase3 code11 code_n11 sa_flop
xflop12 vddd vssd ref_branch0 phase12 phase4 code12 code_n12 sa_flop
xflop13 vddd vssd ref_branch1 phase13 phase5 code13 code_n13 sa_flop
xflop14 vddd vssd ref_branch2 phase14 phase6 code14 code_n14 sa_flop
xflop15 vddd vssd ref_branch3 phase15 phase7 code15 code_n15 sa_flop

* wire estimate, equal on every phase node
cphase0 phase0 vssd 4f
cphase1 phase1 vssd 4f
cphase2 phase2 vssd 4f
cphase3 phase3 vssd 4f
cphase4 phase4 vssd 4f
cphase5 phase5 vssd 4f
cphase6 phase6 vssd 4f
cphase7 phase7 vssd 4f
cphase8 phase8 vssd 4f
cphase9 phase9 vssd 4f
cphase10 phase10 vssd 4f
cphase11 phase11 vssd 4f
cphase12 phase12 vssd 4f
cphase13 phase13 vssd 4f
cphase14 phase14 vssd 4f
cphase15 phase15 vssd 4f

* logic clock, a leaf of the same tree
xref_logic ref_root vssd vssd vddd vddd ref_clock sky130_fd_sc_hd__clkbuf_4
cref_clock ref_clock vssd 10f

* ref for the retiming flops
* A leaf like the phase flops' clock, then two fast inverters, the first of
* which gives the complement. With the retiming flop's aperture this puts its
* decision near the ref position where the phase flop of the same tap makes
* its own, despite the tap leading its phase (retiming sweep, tt).
xref_retime6 ref_root vssd vssd vddd vddd ref_retime6 sky130_fd_sc_hd__clkbuf_4
xretime6_delay0 ref_retime6 vssd vssd vddd vddd ref_bar6 sky130_fd_sc_hd__inv_4
xretime6_delay1 ref_bar6 vssd vssd vddd vddd ref_true6 sky130_fd_sc_hd__inv_4
cref_retime6 ref_retime6 vssd 8f
xref_retime10 ref_root vssd vssd vddd vddd ref_retime10 sky130_fd_sc_hd__clkbuf_4
xretime10_delay0 ref_retime10 vssd vssd vddd vddd ref_bar10 sky130_fd_sc_hd__inv_4
xretime10_delay1 ref_bar10 vssd vssd vddd vddd ref_true10 sky130_fd_sc_hd__inv_4
cref_retime10 ref_retime10 vssd 8f

* retiming flops on tap6 and tap10
* Delay the tap 6 edge by a clkdlybuf4s25_1 and a clkbuf_1 (290 ps at ss_hot). Without them tap 6
* and its retiming flop land 35 ps after count3 settles at 775 MHz and ss_hot, inside the count
* flops' setup time. The delay follows the flop, so the race with phase flop 6 stays where it was.
xretime6 vddd vssd tap6 ref_true6 ref_bar6 retime6_q retime6_q_n sa_flop
xretimed6_delay0 retime6_q vssd vssd vddd vddd retime6_delayed0 sky130_fd_sc_hd__clkdlybuf4s25_1
xretimed6_delay1 retime6_delayed0 vssd vssd vddd vddd retime6_delayed1 sky130_fd_sc_hd__clkbuf_1
xref_retimed6 retime6_delayed1 vssd vssd vddd vddd ref_retimed6 sky130_fd_sc_hd__clkbuf_4
xretime10 vddd vssd tap10 ref_true10 ref_bar10 retime10_q retime10_q_n sa_flop
xref_retimed10 retime10_q vssd vssd vddd vddd ref_retimed10 sky130_fd_sc_hd__clkbuf_4

* wire estimate
ctap6 tap6 vssd 2f
ctap10 tap10 vssd 2f
cref_retimed6 ref_retimed6 vssd 10f
cref_retimed10 ref_retimed10 vssd 10f

* count flops on the two retimed edges
* dfxtp_1, the smallest kit flop; at ss_hot and 775 MHz setup is still 316 ps (count bench)
* The logic uses the early capture (tap 6) when ref lies in the second half of the
* DCO period and the late one (tap 10) otherwise, so the capture in use keeps clear
* of its own race with the phase flop of the same tap.
xcount_early0 ref_retimed6 count0 vssd vssd vddd vddd count_early0 sky130_fd_sc_hd__dfxtp_1
xcount_early1 ref_retimed6 count1 vssd vssd vddd vddd count_early1 sky130_fd_sc_hd__dfxtp_1
xcount_early2 ref_retimed6 count2 vssd vssd vddd vddd count_early2 sky130_fd_sc_hd__dfxtp_1
xcount_early3 ref_retimed6 count3 vssd vssd vddd vddd count_early3 sky130_fd_sc_hd__dfxtp_1
xcount_early4 ref_retimed6 count4 vssd vssd vddd vddd count_early4 sky130_fd_sc_hd__dfxtp_1
xcount_early5 ref_retimed6 count5 vssd vssd vddd vddd count_early5 sky130_fd_sc_hd__dfxtp_1
xcount_late0 ref_retimed10 count0 vssd vssd vddd vddd count_late0 sky130_fd_sc_hd__dfxtp_1
xcount_late1 ref_retimed10 count1 vssd vssd vddd vddd count_late1 sky130_fd_sc_hd__dfxtp_1
xcount_late2 ref_retimed10 count2 vssd vssd vddd vddd count_late2 sky130_fd_sc_hd__dfxtp_1
xcount_late3 ref_retimed10 count3 vssd vssd vddd vddd count_late3 sky130_fd_sc_hd__dfxtp_1
xcount_late4 ref_retimed10 count4 vssd vssd vddd vddd count_late4 sky130_fd_sc_hd__dfxtp_1
xcount_late5 ref_retimed10 count5 vssd vssd vddd vddd count_late5 sky130_fd_sc_hd__dfxtp_1

* wire estimate
ccount0 count0 vssd 2f
ccount1 count1 vssd 2f
ccount2 count2 vssd 2f
ccount3 count3 vssd 2f
ccount4 count4 vssd 2f
ccount5 count5 vssd 2f

.ends
