* Divide-by-16 counter with two extra bits

.subckt div16 vddd vssd clock reset_n count0 count1 count2 count3 count4 count5

* synchronise reset release to the clock
* The release is retimed on tap0 inside each divider, so the counter, div2 and div4 leave reset on the same edge.
Xclock_inv clock vssd vssd vddd vddd clock_b sky130_fd_sc_hd__inv_1
Xsync1 clock_b vddd reset_n vssd vssd vddd vddd sync1 sky130_fd_sc_hd__dfrtn_1
Xsync2 clock_b sync1 reset_n vssd vssd vddd vddd reset_sync_n sky130_fd_sc_hd__dfrtn_1

* ripple stages, each clocked by the previous q_n
Xstage0 vddd vssd clock reset_sync_n count0 ripple0 tspc_div2
Xstage1 vddd vssd ripple0 reset_sync_n count1 ripple1 tspc_div2
Xstage2 vddd vssd ripple1 reset_sync_n count2 ripple2 tspc_div2
Xstage3 vddd vssd ripple2 reset_sync_n count3 ripple3 tspc_div2

* count4 and count5 as a synchronous pair on ripple1
* Clock both static flops from ripple1 with count3 and count2 as enables, so the carry skips two ripple stages.
* The enables change one stage delay after ripple1 rises, which is the hold margin of the two flops.
Xcarry4 count2 count3 vssd vssd vddd vddd carry4 sky130_fd_sc_hd__and2_1
Xcarry5 count2 count3 count4 vssd vssd vddd vddd carry5 sky130_fd_sc_hd__and3_1
Xnext4 count4 carry4 vssd vssd vddd vddd next4 sky130_fd_sc_hd__xor2_1
Xnext5 count5 carry5 vssd vssd vddd vddd next5 sky130_fd_sc_hd__xor2_1
Xbit4 ripple1 next4 reset_sync_n vssd vssd vddd vddd count4 sky130_fd_sc_hd__dfrtp_1
Xbit5 ripple1 next5 reset_sync_n vssd vssd vddd vddd count5 sky130_fd_sc_hd__dfrtp_1

* wire estimates
Cclock_b clock_b vssd 0.5f
Creset reset_sync_n vssd 3f
Cripple0 ripple0 vssd 1f
Cripple1 ripple1 vssd 2f
Cripple2 ripple2 vssd 1f
Cripple3 ripple3 vssd 1f
Ccount0 count0 vssd 2f
Ccount1 count1 vssd 2f
Ccount2 count2 vssd 2f
Ccount3 count3 vssd 2f
Ccount4 count4 vssd 2f
Ccount5 count5 vssd 2f
.ends div16
