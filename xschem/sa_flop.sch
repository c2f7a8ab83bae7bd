v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -20 -560 0 0 0.4 0.4 {}
T {NAND set-reset latch} -20 120 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vssd}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=clock}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=in_p}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=in_n}
C {opin.sym} -400 -450 0 0 {name=p6 lab=q}
C {opin.sym} -400 -420 0 0 {name=p7 lab=q_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=latch_n}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=latch_p}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vddd}
T {latch p 1 um, weaker than the n pair} 40 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 lab=vddd}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=latch_p}
C {lab_pin.sym} 320 -370 0 0 {name=l7 lab=latch_n}
C {lab_pin.sym} 320 -400 0 0 {name=l8 lab=vddd}
T {matches M5} 340 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7 L=0.15 W=0.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=clock}
C {lab_pin.sym} 620 -370 0 0 {name=l11 lab=latch_p}
C {lab_pin.sym} 620 -400 0 0 {name=l12 lab=vddd}
T {precharge 0.6 um, small clock load} 640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M8 L=0.15 W=0.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=clock}
C {lab_pin.sym} 920 -370 0 0 {name=l15 lab=latch_n}
C {lab_pin.sym} 920 -400 0 0 {name=l16 lab=vddd}
T {matches M7} 940 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l17 lab=vddd}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=clock}
C {lab_pin.sym} 1220 -370 0 0 {name=l19 lab=di_p}
C {lab_pin.sym} 1220 -400 0 0 {name=l20 lab=vddd}
T {minimum width, only clears the last decision} 1240 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l21 lab=vddd}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 lab=clock}
C {lab_pin.sym} 1520 -370 0 0 {name=l23 lab=di_n}
C {lab_pin.sym} 1520 -400 0 0 {name=l24 lab=vddd}
T {matches M9} 1540 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l25 lab=latch_p}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=latch_n}
C {lab_pin.sym} 20 -70 0 0 {name=l27 lab=di_p}
C {lab_pin.sym} 20 -100 0 0 {name=l28 lab=vssd}
T {latch n 1.5 um, second offset term after the pair} 40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l29 lab=latch_n}
C {lab_pin.sym} 280 -100 0 0 {name=l30 lab=latch_p}
C {lab_pin.sym} 320 -70 0 0 {name=l31 lab=di_n}
C {lab_pin.sym} 320 -100 0 0 {name=l32 lab=vssd}
T {matches M3} 340 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M1 L=0.15 W=3 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=di_p}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=in_p}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=vssd}
T {input pair 3 um, sets the offset near 10 mV for about 5 fF a side} 640 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M2 L=0.15 W=3 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l37 lab=di_n}
C {lab_pin.sym} 880 -100 0 0 {name=l38 lab=in_n}
C {lab_pin.sym} 920 -70 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 920 -100 0 0 {name=l40 lab=vssd}
T {matches M1, equal load on in_p and in_n} 940 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M0 L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1180 -100 0 0 {name=l42 lab=clock}
C {lab_pin.sym} 1220 -70 0 0 {name=l43 lab=vssd}
C {lab_pin.sym} 1220 -100 0 0 {name=l44 lab=vssd}
T {tail 4 um, fast first discharge} 1240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l45 lab=vddd}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=latch_p}
C {lab_pin.sym} 20 230 0 0 {name=l47 lab=q}
C {lab_pin.sym} 20 200 0 0 {name=l48 lab=vddd}
T {1 um, light load on the latch node} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} 280 200 0 0 {name=l50 lab=q_n}
C {lab_pin.sym} 320 230 0 0 {name=l51 lab=q}
C {lab_pin.sym} 320 200 0 0 {name=l52 lab=vddd}
T {matches M11} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=vddd}
C {lab_pin.sym} 580 200 0 0 {name=l55 lab=latch_n}
C {lab_pin.sym} 620 230 0 0 {name=l56 lab=q_n}
C {lab_pin.sym} 620 200 0 0 {name=l57 lab=vddd}
T {matches M11} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l58 lab=vddd}
C {lab_pin.sym} 880 200 0 0 {name=l59 lab=q}
C {lab_pin.sym} 920 230 0 0 {name=l60 lab=q_n}
C {lab_pin.sym} 920 200 0 0 {name=l61 lab=vddd}
T {matches M11} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l62 lab=q}
C {lab_pin.sym} -20 500 0 0 {name=l63 lab=q_n}
C {lab_pin.sym} 20 530 0 0 {name=l64 lab=stack_q}
C {lab_pin.sym} 20 500 0 0 {name=l65 lab=vssd}
T {1 um stack, the late input on top} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l66 lab=stack_q}
C {lab_pin.sym} 280 500 0 0 {name=l67 lab=latch_p}
C {lab_pin.sym} 320 530 0 0 {name=l68 lab=vssd}
C {lab_pin.sym} 320 500 0 0 {name=l69 lab=vssd}
T {matches M15} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l70 lab=q_n}
C {lab_pin.sym} 580 500 0 0 {name=l71 lab=q}
C {lab_pin.sym} 620 530 0 0 {name=l72 lab=stack_q_n}
C {lab_pin.sym} 620 500 0 0 {name=l73 lab=vssd}
T {matches M15} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l74 lab=stack_q_n}
C {lab_pin.sym} 880 500 0 0 {name=l75 lab=latch_n}
C {lab_pin.sym} 920 530 0 0 {name=l76 lab=vssd}
C {lab_pin.sym} 920 500 0 0 {name=l77 lab=vssd}
T {matches M15} 940 440 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 0 {name=l78 lab=latch_p}
C {lab_pin.sym} 0 830 0 0 {name=l79 lab=vssd}
C {capa.sym} 200 800 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 770 0 0 {name=l80 lab=latch_n}
C {lab_pin.sym} 200 830 0 0 {name=l81 lab=vssd}
C {capa.sym} 400 800 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 770 0 0 {name=l82 lab=q}
C {lab_pin.sym} 400 830 0 0 {name=l83 lab=vssd}
C {capa.sym} 600 800 0 0 {name=C4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 770 0 0 {name=l84 lab=q_n}
C {lab_pin.sym} 600 830 0 0 {name=l85 lab=vssd}
C {capa.sym} 800 800 0 0 {name=C5 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 770 0 0 {name=l86 lab=in_p}
C {lab_pin.sym} 800 830 0 0 {name=l87 lab=vssd}
C {capa.sym} 1000 800 0 0 {name=C6 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 770 0 0 {name=l88 lab=in_n}
C {lab_pin.sym} 1000 830 0 0 {name=l89 lab=vssd}
C {capa.sym} 1200 800 0 0 {name=C7 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 770 0 0 {name=l90 lab=clock}
C {lab_pin.sym} 1200 830 0 0 {name=l91 lab=vssd}
T {wire estimate} 0 860 0 0 0.2 0.2 {}
