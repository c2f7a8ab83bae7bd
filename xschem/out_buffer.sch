v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output clock buffer} -200 -300 0 0 0.4 0.4 {}
T {Tapered by about 3 a stage into 200 fF, four stages so the output is not inverted} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84 small input load on the divider} 20 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42 half of M1} 20 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vssd}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.4 taper of about 3} 320 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=b}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=1.2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.2 half of M3} 320 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=b}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=a}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vssd}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 L=0.15 W=7.2 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {7.2 taper of about 3, two fingers} 620 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=vddd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=b}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=c}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 L=0.15 W=3.6 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3.6 half of M5} 620 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=c}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=b}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=vssd}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M7 L=0.15 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {20 gives about 200 ps edges into 200 fF, four fingers} 920 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=vddd}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=c}
C {lab_pin.sym} 920 -70 0 0 {name=l27 lab=out}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.15 W=10 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 half of M7} 920 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=out}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=c}
C {lab_pin.sym} 920 130 0 0 {name=l31 lab=vssd}
C {lab_pin.sym} 920 100 0 0 {name=l32 lab=vssd}
C {capa.sym} 1100 0 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire estimate} 1120 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 0 {name=l33 lab=c}
C {lab_pin.sym} 1100 30 0 0 {name=l34 lab=vssd}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=vddd}
C {iopin.sym} -200 -200 0 0 {name=p2 lab=vssd}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=in}
C {opin.sym} -200 -160 0 0 {name=p4 lab=out}
