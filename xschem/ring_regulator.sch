v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring regulator} -200 -1300 0 0 0.5 0.5 {}
C {iopin.sym} -300 -1200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 -1170 0 0 {name=p2 lab=vssa}
C {ipin.sym} -300 -1140 0 0 {name=p3 lab=enable}
C {ipin.sym} -300 -1110 0 0 {name=p4 lab=nbias}
C {opin.sym} -300 -1080 0 0 {name=p5 lab=vring}
T {reference and sense} -100 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {W=4 L=1, a 1:1 copy of the bias_gen diode, 20 uA through R1} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 0 0 0 {name=R1 L=3.27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=vring}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=vssa}
T {about 23 kOhm, 20 uA across it is 0.4 vring, so vring is 2.5 I R1} 320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=R2 L=13.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l8 lab=vring}
C {lab_pin.sym} 600 30 0 0 {name=l9 lab=fb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vssa}
T {fb is 0.6 vring, 5 uA in the divider} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 0 0 0 {name=R3 L=20.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=fb}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=vssa}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=vssa}
T {same width as R1 and R2 so the ratios track} 920 40 0 0 0.2 0.2 {}
T {error amplifier} -100 -550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=1 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 20 -370 0 0 {name=l16 lab=d1}
C {lab_pin.sym} 20 -400 0 0 {name=l17 lab=vdda}
T {W=32, low VSG keeps MN2 saturated at 1.71 V} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP2 L=1 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 280 -400 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 320 -370 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 320 -400 0 0 {name=l21 lab=vdda}
T {matches MP1} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN2 L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l22 lab=d1}
C {lab_pin.sym} -20 -250 0 0 {name=l23 lab=x}
C {lab_pin.sym} 20 -220 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 20 -250 0 0 {name=l25 lab=vssa}
T {wide, near weak inversion for gm at 40 uA} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MN3 L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 280 -250 0 0 {name=l27 lab=fb}
C {lab_pin.sym} 320 -220 0 0 {name=l28 lab=tail}
C {lab_pin.sym} 320 -250 0 0 {name=l29 lab=vssa}
T {matches MN2} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MN4 L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l30 lab=tail}
C {lab_pin.sym} 580 -250 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 620 -220 0 0 {name=l32 lab=vssa}
C {lab_pin.sym} 620 -250 0 0 {name=l33 lab=vssa}
T {four times the bias_gen diode, 80 uA} 640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MN5 L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 880 -250 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 920 -220 0 0 {name=l36 lab=vssa}
C {lab_pin.sym} 920 -250 0 0 {name=l37 lab=vssa}
T {5 uA pull on the gate, starts the loop from a closed pass device} 940 -210 0 0 0.2 0.2 {}
T {pass device and output} 1200 -550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP3 L=0.25 W=800 nf=40 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 1180 -400 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 1220 -370 0 0 {name=l40 lab=vring}
C {lab_pin.sym} 1220 -400 0 0 {name=l41 lab=vdda}
T {W=800 L=0.25, over 4 mA with 0.2 V across it at ss_hot} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 1500 -370 0 0 {name=l43 lab=zc}
T {0.8 pF Miller capacitor, about 12 MHz unity gain} 1520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 -400 0 0 {name=R4 L=1.85 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l44 lab=zc}
C {lab_pin.sym} 1800 -370 0 0 {name=l45 lab=vring}
C {lab_pin.sym} 1780 -400 0 0 {name=l46 lab=vssa}
T {about 6 kOhm, puts the Miller zero in the left half plane} 1820 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MN6 L=20 W=20 nf=1 mult=5 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 2080 -400 0 0 {name=l48 lab=vring}
C {lab_pin.sym} 2120 -370 0 0 {name=l49 lab=vssa}
C {lab_pin.sym} 2120 -400 0 0 {name=l50 lab=vssa}
T {15 pF of gate oxide, holds the ring ripple to a few mV} 2140 -360 0 0 0.2 0.2 {}
T {enable} 1200 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l52 lab=enable}
C {lab_pin.sym} 1220 30 0 0 {name=l53 lab=enable_b}
C {lab_pin.sym} 1220 0 0 0 {name=l54 lab=vdda}
T {minimum inverter} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN7 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l55 lab=enable_b}
C {lab_pin.sym} 1480 0 0 0 {name=l56 lab=enable}
C {lab_pin.sym} 1520 30 0 0 {name=l57 lab=vssa}
C {lab_pin.sym} 1520 0 0 0 {name=l58 lab=vssa}
T {minimum inverter} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l59 lab=vdda}
C {lab_pin.sym} 1780 0 0 0 {name=l60 lab=enable}
C {lab_pin.sym} 1820 30 0 0 {name=l61 lab=gate}
C {lab_pin.sym} 1820 0 0 0 {name=l62 lab=vdda}
T {holds the pass device off, wins over MN3 and MN5} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN8 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l63 lab=vring}
C {lab_pin.sym} 2080 0 0 0 {name=l64 lab=enable_b}
C {lab_pin.sym} 2120 30 0 0 {name=l65 lab=vssa}
C {lab_pin.sym} 2120 0 0 0 {name=l66 lab=vssa}
T {pulls vring low when disabled} 2140 40 0 0 0.2 0.2 {}
