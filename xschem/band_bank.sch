v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO band bank} -800 -720 0 0 0.4 0.4 {}
C {iopin.sym} -800 -640 0 0 {name=p1 lab=out_p}
C {iopin.sym} -800 -620 0 0 {name=p2 lab=out_n}
C {iopin.sym} -800 -600 0 0 {name=p3 lab=vring}
C {iopin.sym} -800 -580 0 0 {name=p4 lab=vssa}
C {ipin.sym} -800 -560 0 0 {name=p5 lab=band0}
C {ipin.sym} -800 -540 0 0 {name=p6 lab=band1}
C {ipin.sym} -800 -520 0 0 {name=p7 lab=band2}
C {ipin.sym} -800 -500 0 0 {name=p8 lab=band3}

T {Mid-rail for the off plates} -700 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -600 -120 0 0 {name=R1 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -600 -150 0 0 {name=l1 lab=vring}
C {lab_pin.sym} -600 -90 0 0 {name=l2 lab=vmid}
C {lab_pin.sym} -620 -120 0 0 {name=l3 lab=vssa}
T {147k, 6 uA per bank} -560 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -600 120 0 0 {name=R2 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -600 90 0 0 {name=l4 lab=vmid}
C {lab_pin.sym} -600 150 0 0 {name=l5 lab=vssa}
C {lab_pin.sym} -620 120 0 0 {name=l6 lab=vssa}
T {equal to R1, vmid at vring/2} -560 100 0 0 0.2 0.2 {}

T {Off plates sit at vring/2, so the coupled swing stays inside the rails and never forward-biases the switch junctions.} -700 -500 0 0 0.2 0.2 {}

T {Bit 0, one unit} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l7 lab=out_p}
C {lab_pin.sym} 0 -270 0 0 {name=l8 lab=pa0}
T {unit, about 4.2 fF} 20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C2 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=pb0}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=out_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l11 lab=pa0}
C {lab_pin.sym} -120 0 0 0 {name=l12 lab=band0}
C {lab_pin.sym} -80 30 0 0 {name=l13 lab=pb0}
C {lab_pin.sym} -80 0 0 0 {name=l14 lab=vssa}
T {0.42 um a unit, lvt for 0.9 V of gate drive} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -200 -120 0 0 {name=R3 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -150 0 0 {name=l15 lab=pa0}
C {lab_pin.sym} -200 -90 0 0 {name=l16 lab=vmid}
C {lab_pin.sym} -220 -120 0 0 {name=l17 lab=vssa}
T {147k, about 4x the unit reactance at 1 GHz} -190 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -200 120 0 0 {name=R4 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 90 0 0 {name=l18 lab=pb0}
C {lab_pin.sym} -200 150 0 0 {name=l19 lab=vmid}
C {lab_pin.sym} -220 120 0 0 {name=l20 lab=vssa}
C {capa.sym} -300 -120 0 0 {name=C3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 -150 0 0 {name=l21 lab=pa0}
C {lab_pin.sym} -300 -90 0 0 {name=l22 lab=vssa}
T {wire estimate} -340 -60 0 0 0.2 0.2 {}
C {capa.sym} -300 120 0 0 {name=C4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 90 0 0 {name=l23 lab=pb0}
C {lab_pin.sym} -300 150 0 0 {name=l24 lab=vssa}

T {Bit 1, two units} 100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C5 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 400 -270 0 0 {name=l26 lab=pa1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C6 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l27 lab=out_p}
C {lab_pin.sym} 480 -270 0 0 {name=l28 lab=pa1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C7 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l29 lab=pb1}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 300 0 0 {name=C8 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l31 lab=pb1}
C {lab_pin.sym} 480 330 0 0 {name=l32 lab=out_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l33 lab=pa1}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=band1}
C {lab_pin.sym} 320 30 0 0 {name=l35 lab=pb1}
C {lab_pin.sym} 320 0 0 0 {name=l36 lab=vssa}
T {2 units} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -120 0 0 {name=R5 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -150 0 0 {name=l37 lab=pa1}
C {lab_pin.sym} 200 -90 0 0 {name=l38 lab=vmid}
C {lab_pin.sym} 180 -120 0 0 {name=l39 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 120 0 0 {name=R6 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 90 0 0 {name=l40 lab=pb1}
C {lab_pin.sym} 200 150 0 0 {name=l41 lab=vmid}
C {lab_pin.sym} 180 120 0 0 {name=l42 lab=vssa}
C {capa.sym} 100 -120 0 0 {name=C9 m=1 value=0.6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 -150 0 0 {name=l43 lab=pa1}
C {lab_pin.sym} 100 -90 0 0 {name=l44 lab=vssa}
T {wire estimate} 60 -60 0 0 0.2 0.2 {}
C {capa.sym} 100 120 0 0 {name=C10 m=1 value=0.6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 90 0 0 {name=l45 lab=pb1}
C {lab_pin.sym} 100 150 0 0 {name=l46 lab=vssa}

T {Bit 2, four units} 500 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=C11 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l47 lab=out_p}
C {lab_pin.sym} 800 -270 0 0 {name=l48 lab=pa2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -300 0 0 {name=C12 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -330 0 0 {name=l49 lab=out_p}
C {lab_pin.sym} 880 -270 0 0 {name=l50 lab=pa2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -300 0 0 {name=C13 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 0 {name=l51 lab=out_p}
C {lab_pin.sym} 960 -270 0 0 {name=l52 lab=pa2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -300 0 0 {name=C14 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -330 0 0 {name=l53 lab=out_p}
C {lab_pin.sym} 1040 -270 0 0 {name=l54 lab=pa2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C15 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l55 lab=pb2}
C {lab_pin.sym} 800 330 0 0 {name=l56 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 300 0 0 {name=C16 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 270 0 0 {name=l57 lab=pb2}
C {lab_pin.sym} 880 330 0 0 {name=l58 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 0 0 {name=C17 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 270 0 0 {name=l59 lab=pb2}
C {lab_pin.sym} 960 330 0 0 {name=l60 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 300 0 0 {name=C18 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 270 0 0 {name=l61 lab=pb2}
C {lab_pin.sym} 1040 330 0 0 {name=l62 lab=out_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l63 lab=pa2}
C {lab_pin.sym} 680 0 0 0 {name=l64 lab=band2}
C {lab_pin.sym} 720 30 0 0 {name=l65 lab=pb2}
C {lab_pin.sym} 720 0 0 0 {name=l66 lab=vssa}
T {4 units} 740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -120 0 0 {name=R7 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -150 0 0 {name=l67 lab=pa2}
C {lab_pin.sym} 600 -90 0 0 {name=l68 lab=vmid}
C {lab_pin.sym} 580 -120 0 0 {name=l69 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 120 0 0 {name=R8 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 90 0 0 {name=l70 lab=pb2}
C {lab_pin.sym} 600 150 0 0 {name=l71 lab=vmid}
C {lab_pin.sym} 580 120 0 0 {name=l72 lab=vssa}
C {capa.sym} 500 -120 0 0 {name=C19 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 -150 0 0 {name=l73 lab=pa2}
C {lab_pin.sym} 500 -90 0 0 {name=l74 lab=vssa}
T {wire estimate} 460 -60 0 0 0.2 0.2 {}
C {capa.sym} 500 120 0 0 {name=C20 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 90 0 0 {name=l75 lab=pb2}
C {lab_pin.sym} 500 150 0 0 {name=l76 lab=vssa}

T {Bit 3, eight units} 1000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=C21 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l77 lab=out_p}
C {lab_pin.sym} 1300 -270 0 0 {name=l78 lab=pa3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -300 0 0 {name=C22 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 0 {name=l79 lab=out_p}
C {lab_pin.sym} 1380 -270 0 0 {name=l80 lab=pa3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -300 0 0 {name=C23 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 -330 0 0 {name=l81 lab=out_p}
C {lab_pin.sym} 1460 -270 0 0 {name=l82 lab=pa3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -300 0 0 {name=C24 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 -330 0 0 {name=l83 lab=out_p}
C {lab_pin.sym} 1540 -270 0 0 {name=l84 lab=pa3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -300 0 0 {name=C25 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l85 lab=out_p}
C {lab_pin.sym} 1620 -270 0 0 {name=l86 lab=pa3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=C26 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 0 {name=l87 lab=out_p}
C {lab_pin.sym} 1700 -270 0 0 {name=l88 lab=pa3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -300 0 0 {name=C27 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 0 {name=l89 lab=out_p}
C {lab_pin.sym} 1780 -270 0 0 {name=l90 lab=pa3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -300 0 0 {name=C28 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 -330 0 0 {name=l91 lab=out_p}
C {lab_pin.sym} 1860 -270 0 0 {name=l92 lab=pa3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C29 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l93 lab=pb3}
C {lab_pin.sym} 1300 330 0 0 {name=l94 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 300 0 0 {name=C30 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 270 0 0 {name=l95 lab=pb3}
C {lab_pin.sym} 1380 330 0 0 {name=l96 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 300 0 0 {name=C31 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 0 {name=l97 lab=pb3}
C {lab_pin.sym} 1460 330 0 0 {name=l98 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 300 0 0 {name=C32 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 270 0 0 {name=l99 lab=pb3}
C {lab_pin.sym} 1540 330 0 0 {name=l100 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 300 0 0 {name=C33 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l101 lab=pb3}
C {lab_pin.sym} 1620 330 0 0 {name=l102 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=C34 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l103 lab=pb3}
C {lab_pin.sym} 1700 330 0 0 {name=l104 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 300 0 0 {name=C35 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 270 0 0 {name=l105 lab=pb3}
C {lab_pin.sym} 1780 330 0 0 {name=l106 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 300 0 0 {name=C36 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 270 0 0 {name=l107 lab=pb3}
C {lab_pin.sym} 1860 330 0 0 {name=l108 lab=out_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=0.15 W=3.36 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l109 lab=pa3}
C {lab_pin.sym} 1180 0 0 0 {name=l110 lab=band3}
C {lab_pin.sym} 1220 30 0 0 {name=l111 lab=pb3}
C {lab_pin.sym} 1220 0 0 0 {name=l112 lab=vssa}
T {8 units} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -120 0 0 {name=R9 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -150 0 0 {name=l113 lab=pa3}
C {lab_pin.sym} 1100 -90 0 0 {name=l114 lab=vmid}
C {lab_pin.sym} 1080 -120 0 0 {name=l115 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 120 0 0 {name=R10 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 90 0 0 {name=l116 lab=pb3}
C {lab_pin.sym} 1100 150 0 0 {name=l117 lab=vmid}
C {lab_pin.sym} 1080 120 0 0 {name=l118 lab=vssa}
C {capa.sym} 1000 -120 0 0 {name=C37 m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 -150 0 0 {name=l119 lab=pa3}
C {lab_pin.sym} 1000 -90 0 0 {name=l120 lab=vssa}
T {wire estimate} 960 -60 0 0 0.2 0.2 {}
C {capa.sym} 1000 120 0 0 {name=C38 m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 90 0 0 {name=l121 lab=pb3}
C {lab_pin.sym} 1000 150 0 0 {name=l122 lab=vssa}
