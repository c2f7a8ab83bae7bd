v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC unit cell} -200 -500 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vssa}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=nbias}
C {ipin.sym} -300 -325 0 0 {name=p7 lab=ncasc}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=on}
C {opin.sym} -300 -280 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=dump}
T {current source} -100 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=5.75 W=1 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {Two W=1 L=5.75 devices give a 2 uA unit off the W=4 L=1 reference. Flicker: 11.5 um2 of gate. White noise: 0.24 V of overdrive at tt, the reference's own, since every unit mirrors nbias} 40 40 0 0 0.2 0.2 {}
T {cascode} -100 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN5 L=0.5 W=1 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l21 lab=steer}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=ncasc}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=vssa}
T {two devices, weak inversion at 1 uA each, so it needs about 0.1 V} 40 -160 0 0 0.2 0.2 {}
T {steering pair} 200 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l5 lab=out}
C {lab_pin.sym} 230 -200 0 0 {name=l6 lab=on}
C {lab_pin.sym} 270 -170 0 0 {name=l7 lab=steer}
C {lab_pin.sym} 270 -200 0 0 {name=l8 lab=vssa}
T {two minimum devices, least charge onto out} 290 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l9 lab=dump}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=on_b}
C {lab_pin.sym} 520 -170 0 0 {name=l11 lab=steer}
C {lab_pin.sym} 520 -200 0 0 {name=l12 lab=vssa}
T {dump, matches MN2} 540 -160 0 0 0.2 0.2 {}
T {local inverter} 700 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 730 -200 0 0 {name=l14 lab=on}
C {lab_pin.sym} 770 -170 0 0 {name=l15 lab=on_b}
C {lab_pin.sym} 770 -200 0 0 {name=l16 lab=vdda}
T {minimum} 790 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l17 lab=on_b}
C {lab_pin.sym} 730 0 0 0 {name=l18 lab=on}
C {lab_pin.sym} 770 30 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 770 0 0 0 {name=l20 lab=vssa}
T {minimum} 790 40 0 0 0.2 0.2 {}
