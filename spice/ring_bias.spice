* Ring fixed-current bias

.subckt ring_bias vdda vssa vring enable nref bias_pf bias_nf

* enable inverter
XMP1 enable_b enable vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMN1 enable_b enable vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5

* bypass delay from enable
* the bias generator's resistor with 1.17 times its capacitor, so that this bypass ends 0.13 to 0.26 us
* after the bias generator's own, once the kick its bypass switch leaves on nref has passed
XR1 delay enable vssa sky130_fd_pr__res_xhigh_po_0p35 L=175
XC1 delay vssa sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
XMN2 delay enable_b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5

* bypass while enabled and the delay is low
XMP2 nor_mid enable_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMP3 bypass delay nor_mid vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMN3 bypass enable_b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMN4 bypass delay vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMP4 bypass_b bypass vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMN5 bypass_b bypass vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5

* copies of the bias generator's core
* nref stays low while nbias draws its charge out of the reference diode through the bias generator's
* 100 kOhm, by 0.25 mV at tt and 0.7 mV at ss_cold at the end of the wait. For each nanoampere so drawn, a
* copy of the diode loses 1.66 to 1.67 times as much current as a copy of the core's degenerated branch at
* every corner, so 2.5 branches less 1.5 diodes give the final current while nref settles.
* the reference diode once, its own size
XMN6 pc nref vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4
* the degenerated branch 2.5 times, W=16 and four resistors each
XMN17 pm nref ns vssa sky130_fd_pr__nfet_01v8 L=1 W=40
XR4 ns vssa vssa sky130_fd_pr__res_xhigh_po_1p41 L=12.51
XR5 ns vssa vssa sky130_fd_pr__res_xhigh_po_1p41 L=12.51
XR6 ns vssa vssa sky130_fd_pr__res_xhigh_po_1p41 L=12.51
XR7 ns vssa vssa sky130_fd_pr__res_xhigh_po_1p41 L=12.51
XR8 ns vssa vssa sky130_fd_pr__res_xhigh_po_1p41 L=12.51
XR9 ns vssa vssa sky130_fd_pr__res_xhigh_po_1p41 L=12.51
XR10 ns vssa vssa sky130_fd_pr__res_xhigh_po_1p41 L=12.51
XR11 ns vssa vssa sky130_fd_pr__res_xhigh_po_1p41 L=12.51
XR12 ns vssa vssa sky130_fd_pr__res_xhigh_po_1p41 L=12.51
XR13 ns vssa vssa sky130_fd_pr__res_xhigh_po_1p41 L=12.51

* 1.5 diode currents out of pm
* whole pfet units, since the difference carries 1.5 times any error in this ratio
XMP16 pc pc vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4
XMP17 pc pc vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4
XMP18 pm pc vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4
XMP19 pm pc vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4
XMP20 pm pc vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4

* pfet mirror on vdda
* 1 to 10 into the nfet diode, wide for about 0.2 V of overdrive under bias_nf at 1.71 V
XMP5 pm pm vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=8
XMP6 nd pm vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=80
XMP7 nm pm vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=8

* nfet diode
* the ring's own diode size and 200 uA, since one of half the width sits 14 mV off by its width alone
XMN7 nd nd vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=4

* nfet mirror into the pfet diode
* 1 to 10, wide because pd leaves it only 0.43 V at ss_hot, and long so that vring settling late at
* start-up moves its current little
XMN8 nm nm vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=16
XMN9 pd nm vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=160

* pfet diode on vring
* the ring's own diode size and 200 uA
XMP8 pd pd vring vring sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8

* bias_pf filter
* 1 MOhm with 13.6 pF and the ring's gates puts the pole near 10 kHz, about 2 nV/rtHz at 1 MHz
XR2 pd bias_pf vssa sky130_fd_pr__res_xhigh_po_0p35 L=175
XMP9 vring bias_pf vring vring sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XMP10 vring bias_pf vring vring sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XMP11 vring bias_pf vring vring sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XMP12 vring bias_pf vring vring sky130_fd_pr__pfet_01v8_lvt L=20 W=20

* bias_nf filter
XR3 nd bias_nf vssa sky130_fd_pr__res_xhigh_po_0p35 L=175
XMN10 vssa bias_nf vssa vssa sky130_fd_pr__nfet_01v8 L=20 W=20
XMN11 vssa bias_nf vssa vssa sky130_fd_pr__nfet_01v8 L=20 W=20
XMN12 vssa bias_nf vssa vssa sky130_fd_pr__nfet_01v8 L=20 W=20
XMN13 vssa bias_nf vssa vssa sky130_fd_pr__nfet_01v8 L=20 W=20

* filter bypass
XMN14 pd bypass bias_pf vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2
* half-size dummy on the line, which takes back the charge the switch leaves there at turn-off
XMN16 bias_pf bypass_b bias_pf vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1
* lvt in a well on nd, because a standard pfet with its well on vdda barely conducts at 1.1 V
XMP13 nd bypass_b bias_nf nd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8
* its dummy
XMP15 bias_nf bypass bias_nf nd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4

* lines off while disabled
* long, because a short device leaks about 2 nA at ff and 125 C, which is 2.5 mV across the filter resistor
XMP14 bias_pf enable vring vring sky130_fd_pr__pfet_01v8 L=1 W=0.5
XMN15 bias_nf enable_b vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=0.5

.ends
