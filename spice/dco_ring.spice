* DCO ring

* Stage s takes ring<s> and ring<s+8> and drives ring<s+1> (out_p) and
* ring<s+9> (out_n), so ring<k> rises k/16 of a period after ring0.
* Stage 7 closes the loop crossed, its out_n is ring0.
.subckt dco_ring vring vssa bias_p bias_n bias_pf bias_nf band0 band1 band2 band3 start
+ ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7
+ ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15

* delay stages
xstage0 vring vssa ring0 ring8 ring1 ring9 bias_p bias_n bias_pf bias_nf dco_cell
xstage1 vring vssa ring1 ring9 ring2 ring10 bias_p bias_n bias_pf bias_nf dco_cell
xstage2 vring vssa ring2 ring10 ring3 ring11 bias_p bias_n bias_pf bias_nf dco_cell
xstage3 vring vssa ring3 ring11 ring4 ring12 bias_p bias_n bias_pf bias_nf dco_cell
xstage4 vring vssa ring4 ring12 ring5 ring13 bias_p bias_n bias_pf bias_nf dco_cell
xstage5 vring vssa ring5 ring13 ring6 ring14 bias_p bias_n bias_pf bias_nf dco_cell
xstage6 vring vssa ring6 ring14 ring7 ring15 bias_p bias_n bias_pf bias_nf dco_cell
xstage7 vring vssa ring7 ring15 ring8 ring0 bias_p bias_n bias_pf bias_nf dco_cell

* band banks
xbank0 ring1 ring9 vring vssa band0 band1 band2 band3 band_bank
xbank1 ring2 ring10 vring vssa band0 band1 band2 band3 band_bank
xbank2 ring3 ring11 vring vssa band0 band1 band2 band3 band_bank
xbank3 ring4 ring12 vring vssa band0 band1 band2 band3 band_bank
xbank4 ring5 ring13 vring vssa band0 band1 band2 band3 band_bank
xbank5 ring6 ring14 vring vssa band0 band1 band2 band3 band_bank
xbank6 ring7 ring15 vring vssa band0 band1 band2 band3 band_bank
xbank7 ring8 ring0 vring vssa band0 band1 band2 band3 band_bank

* start inverter, minimum size, it only drives the ring9 hold gate
xstart_p start_n start vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_n start_n start vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Start hold. While start is low, ring1 is pulled up and ring9 down,
* which overrides stage 0 and parks the ring in one differential state.
* The ring also has a stable common-mode state, so it must start from
* this hold. The pfet is 12 um because it fights the lvt pull-down of
* stage 0 (smaller ones lost and let the ring settle in common mode).
* The nfet at 3 um already wins against the stage 0 pull-up. Every
* other node carries the same pair switched off, so all sixteen nodes
* see equal junction load.
xhold_p1 ring1 start vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xhold_n9 ring9 start_n vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhold_n1 ring1 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhold_p9 ring9 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_p0 ring0 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n0 ring0 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p2 ring2 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n2 ring2 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p3 ring3 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n3 ring3 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p4 ring4 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n4 ring4 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p5 ring5 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n5 ring5 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p6 ring6 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n6 ring6 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p7 ring7 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n7 ring7 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p8 ring8 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n8 ring8 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p10 ring10 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n10 ring10 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p11 ring11 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n11 ring11 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p12 ring12 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n12 ring12 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p13 ring13 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n13 ring13 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p14 ring14 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n14 ring14 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_p15 ring15 vring vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdummy_n15 ring15 vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimate, routing from each node to the next stage, bank and buffer
cwire0 ring0 vssa 2f
cwire1 ring1 vssa 2f
cwire2 ring2 vssa 2f
cwire3 ring3 vssa 2f
cwire4 ring4 vssa 2f
cwire5 ring5 vssa 2f
cwire6 ring6 vssa 2f
cwire7 ring7 vssa 2f
cwire8 ring8 vssa 2f
cwire9 ring9 vssa 2f
cwire10 ring10 vssa 2f
cwire11 ring11 vssa 2f
cwire12 ring12 vssa 2f
cwire13 ring13 vssa 2f
cwire14 ring14 vssa 2f
cwire15 ring15 vssa 2f

* wire estimate, bias lines across the ring
cwire_bias_p bias_p vring 20f
cwire_bias_pf bias_pf vring 20f
cwire_bias_n bias_n vssa 20f
cwire_bias_nf bias_nf vssa 20f
.ends dco_ring
