* Ring fixed-current mirror

.subckt ring_bias vdda vssa vring enable nbias bias_pf bias_nf
xsource bias_pf nbias vssa vssa sky130_fd_pr__nfet_01v8 W=40 L=1
xpdiode bias_pf bias_pf vring vring sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5
xpcopy bias_nf bias_pf vring vring sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5
xndiode bias_nf bias_nf vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=0.5
.ends
