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
C {opin.sym} -300 -1080 0 0 {name=p5 lab=nref}
T {beta multiplier core} -100 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lc1 lab=nref}
C {lab_pin.sym} -20 0 0 0 {name=lc2 lab=nref}
C {lab_pin.sym} 20 30 0 0 {name=lc3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=lc4 lab=vssa}
T {W=4 L=1, the nbias reference diode the DAC mirrors} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MN2 L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=lc5 lab=n2}
C {lab_pin.sym} 230 0 0 0 {name=lc6 lab=nref}
C {lab_pin.sym} 270 30 0 0 {name=lc7 lab=rs}
C {lab_pin.sym} 270 0 0 0 {name=lc8 lab=vssa}
T {W=16, four times MN1 for the beta ratio} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=MN2C L=2 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=lc9 lab=pg}
C {lab_pin.sym} 230 -200 0 0 {name=lc10 lab=vnc}
C {lab_pin.sym} 270 -170 0 0 {name=lc11 lab=n2}
C {lab_pin.sym} 270 -200 0 0 {name=lc12 lab=vssa}
T {cascode, L=2 for low DIBL, wide for 0.1 V of drive} 290 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 0 0 0 {name=R1 L=12.51 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=lc13 lab=vssa}
C {lab_pin.sym} 500 30 0 0 {name=lc14 lab=rs}
C {lab_pin.sym} 480 0 0 0 {name=lc15 lab=vssa}
T {sets 20 uA with R4 to R6, four strips in parallel keep the poly model off its false operating points} 520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 650 0 0 0 {name=R4 L=12.51 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 650 -30 0 0 {name=lc16 lab=vssa}
C {lab_pin.sym} 650 30 0 0 {name=lc17 lab=rs}
C {lab_pin.sym} 630 0 0 0 {name=lc18 lab=vssa}
T {matches R1} 670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 0 0 0 {name=R5 L=12.51 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=lr1 lab=vssa}
C {lab_pin.sym} 800 30 0 0 {name=lr2 lab=rs}
C {lab_pin.sym} 780 0 0 0 {name=lr3 lab=vssa}
T {matches R1} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 950 0 0 0 {name=R6 L=12.51 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 950 -30 0 0 {name=lr4 lab=vssa}
C {lab_pin.sym} 950 30 0 0 {name=lr5 lab=rs}
C {lab_pin.sym} 930 0 0 0 {name=lr6 lab=vssa}
T {matches R1} 970 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -600 0 0 {name=MP2 L=2 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -630 0 0 {name=lc19 lab=vdda}
C {lab_pin.sym} 230 -600 0 0 {name=lc20 lab=pg}
C {lab_pin.sym} 270 -570 0 0 {name=lc21 lab=p2}
C {lab_pin.sym} 270 -600 0 0 {name=lc22 lab=vdda}
T {lvt, leaves pg 0.85 V above vssa at 1.71 V and -20 C} 290 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -400 0 0 {name=MP2C L=4 W=128 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -430 0 0 {name=lc23 lab=p2}
C {lab_pin.sym} 230 -400 0 0 {name=lc24 lab=vpc}
C {lab_pin.sym} 270 -370 0 0 {name=lc25 lab=pg}
C {lab_pin.sym} 270 -400 0 0 {name=lc26 lab=vdda}
T {wide-swing cascode, L=4 against DIBL} 290 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MP1 L=2 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=lc27 lab=vdda}
C {lab_pin.sym} -20 -600 0 0 {name=lc28 lab=pg}
C {lab_pin.sym} 20 -570 0 0 {name=lc29 lab=p1}
C {lab_pin.sym} 20 -600 0 0 {name=lc30 lab=vdda}
T {matches MP2} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1C L=4 W=128 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=lc31 lab=p1}
C {lab_pin.sym} -20 -400 0 0 {name=lc32 lab=vpc}
C {lab_pin.sym} 20 -370 0 0 {name=lc33 lab=nref}
C {lab_pin.sym} 20 -400 0 0 {name=lc34 lab=vdda}
T {matches MP2C, so p1 and p2 sit alike} 40 -360 0 0 0.2 0.2 {}
T {cascode bias} -600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MN13 L=2 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -30 0 0 {name=lc35 lab=vpc}
C {lab_pin.sym} -520 0 0 0 {name=lc36 lab=nref}
C {lab_pin.sym} -480 30 0 0 {name=lc37 lab=vssa}
C {lab_pin.sym} -480 0 0 0 {name=lc38 lab=vssa}
T {about 6 uA, L=2 for low DIBL} -460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -400 0 0 {name=MP8 L=2 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -430 0 0 {name=lc39 lab=vdda}
C {lab_pin.sym} -520 -400 0 0 {name=lc40 lab=vpc}
C {lab_pin.sym} -480 -370 0 0 {name=lc41 lab=vpc}
C {lab_pin.sym} -480 -400 0 0 {name=lc42 lab=vdda}
T {ten times the cascode's current density, leaves 0.25 V across MP1 and MP2} -460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -600 0 0 {name=MP9 L=2 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 -630 0 0 {name=lc43 lab=vdda}
C {lab_pin.sym} -820 -600 0 0 {name=lc44 lab=pg}
C {lab_pin.sym} -780 -570 0 0 {name=lc45 lab=p9}
C {lab_pin.sym} -780 -600 0 0 {name=lc46 lab=vdda}
T {a quarter of MP2} -760 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -400 0 0 {name=MP9C L=2 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 -430 0 0 {name=lc47 lab=p9}
C {lab_pin.sym} -820 -400 0 0 {name=lc48 lab=vpc}
C {lab_pin.sym} -780 -370 0 0 {name=lc49 lab=vnc}
C {lab_pin.sym} -780 -400 0 0 {name=lc50 lab=vdda}
T {holds the vnc current against vdda} -760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -200 0 0 {name=MN14 L=1 W=24 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -230 0 0 {name=lc51 lab=vnc}
C {lab_pin.sym} -820 -200 0 0 {name=lc52 lab=vnc}
C {lab_pin.sym} -780 -170 0 0 {name=lc53 lab=m14}
C {lab_pin.sym} -780 -200 0 0 {name=lc54 lab=vssa}
T {two wide diodes, vnc tracks the nfet threshold} -760 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=MN15 L=1 W=24 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -30 0 0 {name=lc55 lab=m14}
C {lab_pin.sym} -820 0 0 0 {name=lc56 lab=m14}
C {lab_pin.sym} -780 30 0 0 {name=lc57 lab=vssa}
C {lab_pin.sym} -780 0 0 0 {name=lc58 lab=vssa}
T {matches MN14} -760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 200 0 0 {name=MN4B L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 170 0 0 {name=lc59 lab=vpc}
C {lab_pin.sym} 1630 200 0 0 {name=lc60 lab=kick}
C {lab_pin.sym} 1670 230 0 0 {name=lc61 lab=vssa}
C {lab_pin.sym} 1670 200 0 0 {name=lc62 lab=vssa}
T {start-up pull on vpc, else the cascodes stay off} 1690 240 0 0 0.2 0.2 {}
T {shutdown and start-up} 1300 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l20 lab=vdda}
C {lab_pin.sym} 1280 -400 0 0 {name=l21 lab=enable}
C {lab_pin.sym} 1320 -370 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1320 -400 0 0 {name=l23 lab=vdda}
T {minimum, static switch} 1340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 0 {name=l24 lab=nref}
C {lab_pin.sym} 1530 0 0 0 {name=l25 lab=enable_b}
C {lab_pin.sym} 1570 30 0 0 {name=l26 lab=vssa}
C {lab_pin.sym} 1570 0 0 0 {name=l27 lab=vssa}
T {minimum, static switch} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN4 L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 1780 0 0 0 {name=l29 lab=kick}
C {lab_pin.sym} 1820 30 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 1820 0 0 0 {name=l31 lab=vssa}
T {start-up pull on pg, L=1 limits the kick} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MP4 L=4 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l32 lab=vdda}
C {lab_pin.sym} 1780 -400 0 0 {name=l33 lab=enable_b}
C {lab_pin.sym} 1820 -370 0 0 {name=l34 lab=kick}
C {lab_pin.sym} 1820 -400 0 0 {name=l35 lab=vdda}
T {weak pull-up, loses to MN5 once running} 1840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 0 0 0 {name=MN5 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -30 0 0 {name=l36 lab=kick}
C {lab_pin.sym} 2030 0 0 0 {name=l37 lab=nref}
C {lab_pin.sym} 2070 30 0 0 {name=l38 lab=vssa}
C {lab_pin.sym} 2070 0 0 0 {name=l39 lab=vssa}
T {half of MN1, sinks about 10 uA} 2090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l40 lab=kick}
C {lab_pin.sym} 2280 0 0 0 {name=l41 lab=enable_b}
C {lab_pin.sym} 2320 30 0 0 {name=l42 lab=vssa}
C {lab_pin.sym} 2320 0 0 0 {name=l43 lab=vssa}
T {minimum, static switch} 2340 40 0 0 0.2 0.2 {}
T {output filter and bypass} 2550 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2550 0 0 0 {name=R2 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2550 -30 0 0 {name=l44 lab=nref}
C {lab_pin.sym} 2550 30 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 2530 0 0 0 {name=l46 lab=vssa}
T {100 kOhm, with the DAC gates a pole near 50 kHz at tt, filters the mirror diode's flicker ahead of the loop band} 2570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 2800 30 0 0 {name=l48 lab=vssa}
T {0.8 pF, holds nbias if the DAC is small} 2820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3050 0 0 0 {name=MN7 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 -30 0 0 {name=l49 lab=nref}
C {lab_pin.sym} 3030 0 0 0 {name=l50 lab=bypass}
C {lab_pin.sym} 3070 30 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 3070 0 0 0 {name=l52 lab=vssa}
T {bypass, W=8 so that nbias follows ng during the first microsecond at ss_cold} 3090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 3280 0 0 0 {name=l54 lab=enable_b}
C {lab_pin.sym} 3320 30 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 3320 0 0 0 {name=l56 lab=vssa}
T {minimum, static switch} 3340 40 0 0 0.2 0.2 {}
T {bypass timer} 700 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 780 -1000 0 0 {name=l58 lab=enable}
C {lab_pin.sym} 820 -970 0 0 {name=l59 lab=enable_b}
C {lab_pin.sym} 820 -1000 0 0 {name=l60 lab=vdda}
T {minimum inverter} 840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MN9 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l61 lab=enable_b}
C {lab_pin.sym} 780 -700 0 0 {name=l62 lab=enable}
C {lab_pin.sym} 820 -670 0 0 {name=l63 lab=vssa}
C {lab_pin.sym} 820 -700 0 0 {name=l64 lab=vssa}
T {minimum inverter} 840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1050 -700 0 0 {name=R3 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -730 0 0 {name=l65 lab=enable}
C {lab_pin.sym} 1050 -670 0 0 {name=l66 lab=delay}
C {lab_pin.sym} 1030 -700 0 0 {name=l67 lab=vssa}
T {1.3 MOhm, with C2 about 1 us to the NOR threshold} 1070 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -700 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 0 {name=l68 lab=delay}
C {lab_pin.sym} 1300 -670 0 0 {name=l69 lab=vssa}
T {1.25 pF} 1320 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -700 0 0 {name=MN10 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -730 0 0 {name=l70 lab=delay}
C {lab_pin.sym} 1530 -700 0 0 {name=l71 lab=enable_b}
C {lab_pin.sym} 1570 -670 0 0 {name=l72 lab=vssa}
C {lab_pin.sym} 1570 -700 0 0 {name=l73 lab=vssa}
T {clears the timer at once when disabled} 1590 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1000 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1030 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 1780 -1000 0 0 {name=l75 lab=enable_b}
C {lab_pin.sym} 1820 -970 0 0 {name=l76 lab=nor_mid}
C {lab_pin.sym} 1820 -1000 0 0 {name=l77 lab=vdda}
T {NOR of enable_b and delay} 1840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -1000 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -1030 0 0 {name=l78 lab=nor_mid}
C {lab_pin.sym} 2030 -1000 0 0 {name=l79 lab=delay}
C {lab_pin.sym} 2070 -970 0 0 {name=l80 lab=bypass}
C {lab_pin.sym} 2070 -1000 0 0 {name=l81 lab=vdda}
T {minimum} 2090 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -700 0 0 {name=MN11 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 0 {name=l82 lab=bypass}
C {lab_pin.sym} 1780 -700 0 0 {name=l83 lab=enable_b}
C {lab_pin.sym} 1820 -670 0 0 {name=l84 lab=vssa}
C {lab_pin.sym} 1820 -700 0 0 {name=l85 lab=vssa}
T {minimum} 1840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -700 0 0 {name=MN12 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -730 0 0 {name=l86 lab=bypass}
C {lab_pin.sym} 2030 -700 0 0 {name=l87 lab=delay}
C {lab_pin.sym} 2070 -670 0 0 {name=l88 lab=vssa}
C {lab_pin.sym} 2070 -700 0 0 {name=l89 lab=vssa}
T {minimum} 2090 -660 0 0 0.2 0.2 {}
