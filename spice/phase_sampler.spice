* Phase sampler

.subckt phase_sampler vddd vssd ref
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ tap10 count0 count1 count2 count3 count4 count5
+ code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 code12 code13 code14 code15
+ count_sample0 count_sample1 count_sample2 count_sample3 count_sample4 count_sample5
+ ref_clock

* ref tree, one root and four equal branches of four flops
* clkbuf_4 root sharpens the 300 ps input edge and drives four branches and the retiming inverter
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

* ref for the retiming flop
* A leaf like the phase flops' clock, then two fast inverters, the first of
* which gives the complement. With the retiming flop's aperture this puts its
* decision near the ref position where flop 10 makes its own, despite tap10
* leading phase10 (retiming sweep, tt).
xref_retime ref_root vssd vssd vddd vddd ref_retime sky130_fd_sc_hd__clkbuf_4
xretime_delay0 ref_retime vssd vssd vddd vddd ref_bar sky130_fd_sc_hd__inv_4
xretime_delay1 ref_bar vssd vssd vddd vddd ref_true sky130_fd_sc_hd__inv_4
cref_retime ref_retime vssd 8f

* retiming flop on tap10
xretime vddd vssd tap10 ref_true ref_bar retime_q retime_q_n sa_flop
xref_retimed retime_q vssd vssd vddd vddd ref_retimed sky130_fd_sc_hd__clkbuf_4

* wire estimate
ctap10 tap10 vssd 2f
cref_retimed ref_retimed vssd 10f

* count flops on the retimed edge
* dfxtp_1, the smallest kit flop, since the count is settled long before this edge
xcount0 ref_retimed count0 vssd vssd vddd vddd count_sample0 sky130_fd_sc_hd__dfxtp_1
xcount1 ref_retimed count1 vssd vssd vddd vddd count_sample1 sky130_fd_sc_hd__dfxtp_1
xcount2 ref_retimed count2 vssd vssd vddd vddd count_sample2 sky130_fd_sc_hd__dfxtp_1
xcount3 ref_retimed count3 vssd vssd vddd vddd count_sample3 sky130_fd_sc_hd__dfxtp_1
xcount4 ref_retimed count4 vssd vssd vddd vddd count_sample4 sky130_fd_sc_hd__dfxtp_1
xcount5 ref_retimed count5 vssd vssd vddd vddd count_sample5 sky130_fd_sc_hd__dfxtp_1

* wire estimate
ccount0 count0 vssd 2f
ccount1 count1 vssd 2f
ccount2 count2 vssd 2f
ccount3 count3 vssd 2f
ccount4 count4 vssd 2f
ccount5 count5 vssd 2f

.ends
