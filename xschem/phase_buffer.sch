v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring phase buffer} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vssd}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=in}
C {opin.sym} -400 -380 0 0 {name=p4 lab=out}
C {opin.sym} -400 -360 0 0 {name=p5 lab=tap}

T {Even inversion count on both paths keeps phase<k> and the tap in phase with ring<k>.} -400 -300 0 0 0.2 0.2 {}

T {Input stage} 0 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=stage1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vddd}
T {small, about 2 fF on the ring node} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vssd}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vssd}
T {minimum width} 60 140 0 0 0.2 0.2 {}

T {Tap} 300 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=tap}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vddd}
T {drives three TSPC clock inputs} 360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=tap}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vssd}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vssd}
T {half the pfet} 360 140 0 0 0.2 0.2 {}

T {Output chain, fanout of three} 600 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=vddd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=stage1}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=stage2}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vddd}
T {as M1} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=stage2}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=stage1}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=vssd}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vssd}
T {as M2} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M7 L=0.15 W=2.52 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=vddd}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=stage2}
C {lab_pin.sym} 920 -70 0 0 {name=l27 lab=stage3}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=vddd}
T {3x M5} 960 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=stage3}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=stage2}
C {lab_pin.sym} 920 130 0 0 {name=l31 lab=vssd}
C {lab_pin.sym} 920 100 0 0 {name=l32 lab=vssd}
T {3x M6} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M9 L=0.15 W=7.56 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l33 lab=vddd}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 lab=stage3}
C {lab_pin.sym} 1220 -70 0 0 {name=l35 lab=out}
C {lab_pin.sym} 1220 -100 0 0 {name=l36 lab=vddd}
T {3x M7, 54 fF at 1.7 GHz} 1260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M10 L=0.15 W=3.78 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=stage3}
C {lab_pin.sym} 1220 130 0 0 {name=l39 lab=vssd}
C {lab_pin.sym} 1220 100 0 0 {name=l40 lab=vssd}
T {3x M8} 1260 140 0 0 0.2 0.2 {}

C {capa.sym} 1500 0 0 0 {name=C1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -30 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1500 30 0 0 {name=l42 lab=vssd}
T {wire estimate} 1540 -20 0 0 0.2 0.2 {}
