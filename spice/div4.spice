* Divide-by-4 for clk160

.subckt div4 vddd vssd clock reset_n out

* synchronise reset release to the clock
Xclock_inv clock vssd vssd vddd vddd clock_b sky130_fd_sc_hd__inv_1
Xsync1 clock_b vddd reset_n vssd vssd vddd vddd sync1 sky130_fd_sc_hd__dfrtn_1
Xsync2 clock_b sync1 reset_n vssd vssd vddd vddd reset_sync_n sky130_fd_sc_hd__dfrtn_1

* divider stages
Xstage0 vddd vssd clock reset_sync_n half ripple0 tspc_div2
Xstage1 vddd vssd ripple0 reset_sync_n out ripple1 tspc_div2

* wire estimates
Cclock_b clock_b vssd 0.5f
Creset reset_sync_n vssd 2f
Cripple0 ripple0 vssd 1f
Cripple1 ripple1 vssd 1f
Chalf half vssd 1f
.ends div4
