v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2} -200 -460 0 0 0.4 0.4 {}
T {Reset forces x high and q_n high, so the first rising clock after release toggles q whatever the clock phase at release} -200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.2 stacked pair charges x within a half period at 1.7 GHz} -180 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=q_n}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M2 L=0.15 W=1.2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.2 same as M1} -180 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=clock}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84 discharges x in series with M4} -180 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=q_n}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=n2}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84 reset cut, same as M3} -180 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=n2}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=reset_n}
C {lab_pin.sym} 20 180 0 0 {name=l15 lab=vssd}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42 minimum, static reset pull-up} 220 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -180 0 0 {name=l17 lab=vddd}
C {lab_pin.sym} 180 -150 0 0 {name=l18 lab=reset_n}
C {lab_pin.sym} 220 -120 0 0 {name=l19 lab=x}
C {lab_pin.sym} 220 -150 0 0 {name=l20 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M6 L=0.15 W=1.2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.2 precharges y in the low phase} 420 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 0 {name=l21 lab=vddd}
C {lab_pin.sym} 380 -150 0 0 {name=l22 lab=clock}
C {lab_pin.sym} 420 -120 0 0 {name=l23 lab=y}
C {lab_pin.sym} 420 -150 0 0 {name=l24 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84 evaluate stack} 440 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84 same as M7} 440 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 120 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 380 150 0 0 {name=l30 lab=clock}
C {lab_pin.sym} 420 180 0 0 {name=l31 lab=vssd}
C {lab_pin.sym} 420 150 0 0 {name=l32 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.5 drives q_n into the next stage clock} 620 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -180 0 0 {name=l33 lab=vddd}
C {lab_pin.sym} 580 -150 0 0 {name=l34 lab=y}
C {lab_pin.sym} 620 -120 0 0 {name=l35 lab=q_n}
C {lab_pin.sym} 620 -150 0 0 {name=l36 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M10 L=0.15 W=1.2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.2 output stack, balances M9} 640 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=q_n}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=clock}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=n4}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M11 L=0.15 W=1.2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.2 same as M10} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 120 0 0 {name=l41 lab=n4}
C {lab_pin.sym} 580 150 0 0 {name=l42 lab=y}
C {lab_pin.sym} 620 180 0 0 {name=l43 lab=vssd}
C {lab_pin.sym} 620 150 0 0 {name=l44 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42 minimum, holds q_n high in reset with the clock stopped} 820 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -180 0 0 {name=l45 lab=vddd}
C {lab_pin.sym} 780 -150 0 0 {name=l46 lab=reset_n}
C {lab_pin.sym} 820 -120 0 0 {name=l47 lab=q_n}
C {lab_pin.sym} 820 -150 0 0 {name=l48 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.0 output inverter, small load on q_n} 1020 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -180 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} 980 -150 0 0 {name=l50 lab=q_n}
C {lab_pin.sym} 1020 -120 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1020 -150 0 0 {name=l52 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5 half of M13} 1040 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l53 lab=q}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=q_n}
C {lab_pin.sym} 1020 30 0 0 {name=l55 lab=vssd}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=vssd}
C {capa.sym} 1200 -150 0 0 {name=C1 m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
T {wire estimate} 1220 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -180 0 0 {name=l57 lab=x}
C {lab_pin.sym} 1200 -120 0 0 {name=l58 lab=vssd}
C {capa.sym} 1200 0 0 0 {name=C2 m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
T {wire estimate} 1220 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l59 lab=y}
C {lab_pin.sym} 1200 30 0 0 {name=l60 lab=vssd}
C {capa.sym} 1200 150 0 0 {name=C3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {wire estimate} 1220 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 120 0 0 {name=l61 lab=q_n}
C {lab_pin.sym} 1200 180 0 0 {name=l62 lab=vssd}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssd}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=clock}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=reset_n}
C {opin.sym} -200 -320 0 0 {name=p5 lab=q}
C {opin.sym} -200 -300 0 0 {name=p6 lab=q_n}
