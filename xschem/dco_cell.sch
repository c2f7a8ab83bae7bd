v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO delay cell} -400 -720 0 0 0.4 0.4 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=vring}
C {iopin.sym} -400 -620 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=in_p}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=in_n}
C {opin.sym} -400 -560 0 0 {name=p5 lab=out_p}
C {opin.sym} -400 -540 0 0 {name=p6 lab=out_n}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=bias_p}
C {ipin.sym} -400 -500 0 0 {name=p8 lab=bias_n}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=bias_pf}
C {ipin.sym} -400 -460 0 0 {name=p10 lab=bias_nf}

T {Starved rails} 0 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=0.5 W=96 nf=12 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vring}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=bias_p}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=vtop}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vring}
T {tuning part, lvt so that bias_p stays 0.45 V up at code 255} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M2 L=0.5 W=48 nf=6 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 lab=vring}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=bias_pf}
C {lab_pin.sym} 320 -370 0 0 {name=l7 lab=vtop}
C {lab_pin.sym} 320 -400 0 0 {name=l8 lab=vring}
T {fixed part from the filtered mirror, half the tuning width, so the fine span overlaps the next band by a third at ss_hot} 360 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M3 L=0.5 W=48 nf=6 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l9 lab=vbot}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=bias_n}
C {lab_pin.sym} 20 530 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 20 500 0 0 {name=l12 lab=vssa}
T {tuning part, half the p side width} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M4 L=0.5 W=24 nf=3 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l13 lab=vbot}
C {lab_pin.sym} 280 500 0 0 {name=l14 lab=bias_nf}
C {lab_pin.sym} 320 530 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 320 500 0 0 {name=l16 lab=vssa}
T {fixed part, half the p side width} 360 540 0 0 0.2 0.2 {}

T {Inverters, in_p to out_n and in_n to out_p} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M5 L=0.15 W=14 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l17 lab=vtop}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=in_p}
C {lab_pin.sym} 20 -70 0 0 {name=l19 lab=out_n}
C {lab_pin.sym} 20 -100 0 0 {name=l20 lab=vring}
T {minimum L and 14 um, 790 MHz at ss_hot on vring needs both} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M6 L=0.15 W=7 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=in_p}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vbot}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vssa}
T {lvt, half the pfet width for equal edges} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M7 L=0.15 W=14 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l25 lab=vtop}
C {lab_pin.sym} 280 -100 0 0 {name=l26 lab=in_n}
C {lab_pin.sym} 320 -70 0 0 {name=l27 lab=out_p}
C {lab_pin.sym} 320 -100 0 0 {name=l28 lab=vring}
T {as M5} 360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M8 L=0.15 W=7 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=in_n}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=vbot}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vssa}
T {as M6} 360 240 0 0 0.2 0.2 {}

T {Cross-coupled keeper} 600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M9 L=0.15 W=3.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=vtop}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=out_p}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=out_n}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=vring}
T {1/4 of the inverter. Any weaker and the ring can latch in common mode.} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M10 L=0.15 W=1.75 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=out_n}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=out_p}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=vbot}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vssa}
T {1/4 of the inverter} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M11 L=0.15 W=3.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l41 lab=vtop}
C {lab_pin.sym} 880 -100 0 0 {name=l42 lab=out_n}
C {lab_pin.sym} 920 -70 0 0 {name=l43 lab=out_p}
C {lab_pin.sym} 920 -100 0 0 {name=l44 lab=vring}
T {as M9} 960 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=M12 L=0.15 W=1.75 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=out_p}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=out_n}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=vbot}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vssa}
T {as M10} 960 240 0 0 0.2 0.2 {}

C {capa.sym} 1200 0 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l49 lab=out_p}
C {lab_pin.sym} 1200 30 0 0 {name=l50 lab=vssa}
T {wire estimate} 1240 -20 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l51 lab=out_n}
C {lab_pin.sym} 1400 30 0 0 {name=l52 lab=vssa}
T {wire estimate} 1440 -20 0 0 0.2 0.2 {}
