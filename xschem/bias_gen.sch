v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -200 -1300 0 0 0.5 0.5 {}
C {iopin.sym} -300 -1200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 -1170 0 0 {name=p2 lab=vssa}
C {ipin.sym} -300 -1140 0 0 {name=p3 lab=enable}
C {opin.sym} -300 -1110 0 0 {name=p4 lab=nbias}
T {beta multiplier core} -100 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {W=4 L=1, the nbias reference diode the DAC mirrors} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MN2 L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vssa}
T {W=16, four times MN1 for the beta ratio} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 0 0 0 {name=R1 L=3.08 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=vssa}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=vssa}
T {L sets 20 uA, wide for matching} 520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l12 lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 20 -370 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 20 -400 0 0 {name=l15 lab=vdda}
T {W=8 L=1, low VSG for headroom at 1.71 V} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -400 0 0 {name=MP2 L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -430 0 0 {name=l16 lab=vdda}
C {lab_pin.sym} 230 -400 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 270 -370 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 270 -400 0 0 {name=l19 lab=vdda}
T {matches MP1} 290 -360 0 0 0.2 0.2 {}
T {shutdown and start-up} 500 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l20 lab=vdda}
C {lab_pin.sym} 480 -400 0 0 {name=l21 lab=enable}
C {lab_pin.sym} 520 -370 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 520 -400 0 0 {name=l23 lab=vdda}
T {minimum, static switch} 540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l24 lab=ng}
C {lab_pin.sym} 730 0 0 0 {name=l25 lab=enable_b}
C {lab_pin.sym} 770 30 0 0 {name=l26 lab=vssa}
C {lab_pin.sym} 770 0 0 0 {name=l27 lab=vssa}
T {minimum, static switch} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN4 L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 980 0 0 0 {name=l29 lab=kick}
C {lab_pin.sym} 1020 30 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 1020 0 0 0 {name=l31 lab=vssa}
T {start-up pull on pg, L=1 limits the kick} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP4 L=4 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l32 lab=vdda}
C {lab_pin.sym} 980 -400 0 0 {name=l33 lab=enable_b}
C {lab_pin.sym} 1020 -370 0 0 {name=l34 lab=kick}
C {lab_pin.sym} 1020 -400 0 0 {name=l35 lab=vdda}
T {weak pull-up, loses to MN5 once running} 1040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=MN5 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l36 lab=kick}
C {lab_pin.sym} 1230 0 0 0 {name=l37 lab=ng}
C {lab_pin.sym} 1270 30 0 0 {name=l38 lab=vssa}
C {lab_pin.sym} 1270 0 0 0 {name=l39 lab=vssa}
T {half of MN1, sinks about 10 uA} 1290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l40 lab=kick}
C {lab_pin.sym} 1480 0 0 0 {name=l41 lab=enable_b}
C {lab_pin.sym} 1520 30 0 0 {name=l42 lab=vssa}
C {lab_pin.sym} 1520 0 0 0 {name=l43 lab=vssa}
T {minimum, static switch} 1540 40 0 0 0.2 0.2 {}
T {output filter and bypass} 1750 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1750 0 0 0 {name=R2 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1750 -30 0 0 {name=l44 lab=ng}
C {lab_pin.sym} 1750 30 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 1730 0 0 0 {name=l46 lab=vssa}
T {100 kOhm, with the DAC gates a pole near 80 kHz at tt, filters the mirror diode's flicker ahead of the loop band} 1770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 2000 30 0 0 {name=l48 lab=vssa}
T {0.8 pF, holds nbias if the DAC is small} 2020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=MN7 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l49 lab=ng}
C {lab_pin.sym} 2230 0 0 0 {name=l50 lab=bypass}
C {lab_pin.sym} 2270 30 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 2270 0 0 0 {name=l52 lab=vssa}
T {bypass, about 1 kOhm on, small charge on release} 2290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 2480 0 0 0 {name=l54 lab=enable_b}
C {lab_pin.sym} 2520 30 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 2520 0 0 0 {name=l56 lab=vssa}
T {minimum, static switch} 2540 40 0 0 0.2 0.2 {}
T {bypass timer} -100 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} -20 -1000 0 0 {name=l58 lab=enable}
C {lab_pin.sym} 20 -970 0 0 {name=l59 lab=enable_b}
C {lab_pin.sym} 20 -1000 0 0 {name=l60 lab=vdda}
T {minimum inverter} 40 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MN9 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l61 lab=enable_b}
C {lab_pin.sym} -20 -700 0 0 {name=l62 lab=enable}
C {lab_pin.sym} 20 -670 0 0 {name=l63 lab=vssa}
C {lab_pin.sym} 20 -700 0 0 {name=l64 lab=vssa}
T {minimum inverter} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 250 -700 0 0 {name=R3 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 -730 0 0 {name=l65 lab=enable}
C {lab_pin.sym} 250 -670 0 0 {name=l66 lab=delay}
C {lab_pin.sym} 230 -700 0 0 {name=l67 lab=vssa}
T {1.3 MOhm, with C2 about 1 us to the NOR threshold} 270 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -700 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -730 0 0 {name=l68 lab=delay}
C {lab_pin.sym} 500 -670 0 0 {name=l69 lab=vssa}
T {1.25 pF} 520 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -700 0 0 {name=MN10 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -730 0 0 {name=l70 lab=delay}
C {lab_pin.sym} 730 -700 0 0 {name=l71 lab=enable_b}
C {lab_pin.sym} 770 -670 0 0 {name=l72 lab=vssa}
C {lab_pin.sym} 770 -700 0 0 {name=l73 lab=vssa}
T {clears the timer at once when disabled} 790 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1000 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 980 -1000 0 0 {name=l75 lab=enable_b}
C {lab_pin.sym} 1020 -970 0 0 {name=l76 lab=nor_mid}
C {lab_pin.sym} 1020 -1000 0 0 {name=l77 lab=vdda}
T {NOR of enable_b and delay} 1040 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -1000 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -1030 0 0 {name=l78 lab=nor_mid}
C {lab_pin.sym} 1230 -1000 0 0 {name=l79 lab=delay}
C {lab_pin.sym} 1270 -970 0 0 {name=l80 lab=bypass}
C {lab_pin.sym} 1270 -1000 0 0 {name=l81 lab=vdda}
T {minimum} 1290 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=MN11 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 0 {name=l82 lab=bypass}
C {lab_pin.sym} 980 -700 0 0 {name=l83 lab=enable_b}
C {lab_pin.sym} 1020 -670 0 0 {name=l84 lab=vssa}
C {lab_pin.sym} 1020 -700 0 0 {name=l85 lab=vssa}
T {minimum} 1040 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -700 0 0 {name=MN12 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -730 0 0 {name=l86 lab=bypass}
C {lab_pin.sym} 1230 -700 0 0 {name=l87 lab=delay}
C {lab_pin.sym} 1270 -670 0 0 {name=l88 lab=vssa}
C {lab_pin.sym} 1270 -700 0 0 {name=l89 lab=vssa}
T {minimum} 1290 -660 0 0 0.2 0.2 {}
