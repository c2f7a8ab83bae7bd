* Fine-tuning current DAC

.subckt fine_dac vdda vssa vring nbias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 bias_p bias_n

* decode upper and lower pairs of the high nibble
xupper1 fine6 fine7 vssa vssa vdda vdda upper1 sky130_fd_sc_hd__or2_1
xupper2 fine7 vssa vssa vdda vdda upper2 sky130_fd_sc_hd__buf_1
xupper3 fine6 fine7 vssa vssa vdda vdda upper3 sky130_fd_sc_hd__and2_1
xlower1 fine4 fine5 vssa vssa vdda vdda lower1 sky130_fd_sc_hd__or2_1
xlower3 fine4 fine5 vssa vssa vdda vdda lower3 sky130_fd_sc_hd__and2_1

* thermometer rows, unit k on when fine[7:4] >= k
xtherm1 upper1 lower1 vssa vssa vdda vdda therm1 sky130_fd_sc_hd__or2_1
xtherm2 upper1 fine5 vssa vssa vdda vdda therm2 sky130_fd_sc_hd__or2_1
xtherm3 upper1 lower3 vssa vssa vdda vdda therm3 sky130_fd_sc_hd__or2_1
xtherm4 upper1 vssa vssa vdda vdda therm4 sky130_fd_sc_hd__buf_1
xtherm5 upper1 lower1 upper2 vssa vssa vdda vdda therm5 sky130_fd_sc_hd__a21o_1
xtherm6 upper1 fine5 upper2 vssa vssa vdda vdda therm6 sky130_fd_sc_hd__a21o_1
xtherm7 upper1 lower3 upper2 vssa vssa vdda vdda therm7 sky130_fd_sc_hd__a21o_1
xtherm8 upper2 vssa vssa vdda vdda therm8 sky130_fd_sc_hd__buf_1
xtherm9 upper2 lower1 upper3 vssa vssa vdda vdda therm9 sky130_fd_sc_hd__a21o_1
xtherm10 upper2 fine5 upper3 vssa vssa vdda vdda therm10 sky130_fd_sc_hd__a21o_1
xtherm11 upper2 lower3 upper3 vssa vssa vdda vdda therm11 sky130_fd_sc_hd__a21o_1
xtherm12 upper3 vssa vssa vdda vdda therm12 sky130_fd_sc_hd__buf_1
xtherm13 upper3 lower1 vssa vssa vdda vdda therm13 sky130_fd_sc_hd__and2_1
xtherm14 upper3 fine5 vssa vssa vdda vdda therm14 sky130_fd_sc_hd__and2_1
xtherm15 upper3 lower3 vssa vssa vdda vdda therm15 sky130_fd_sc_hd__and2_1

* Buffer the binary bits twice so that they switch about when the thermometer rows do, which keeps the glitch at major carries small.
xdelay0 fine0 vssa vssa vdda vdda delay0 sky130_fd_sc_hd__buf_1
xdelay1 fine1 vssa vssa vdda vdda delay1 sky130_fd_sc_hd__buf_1
xdelay2 fine2 vssa vssa vdda vdda delay2 sky130_fd_sc_hd__buf_1
xdelay3 fine3 vssa vssa vdda vdda delay3 sky130_fd_sc_hd__buf_1
xbit0 delay0 vssa vssa vdda vdda bit0 sky130_fd_sc_hd__buf_1
xbit1 delay1 vssa vssa vdda vdda bit1 sky130_fd_sc_hd__buf_1
xbit2 delay2 vssa vssa vdda vdda bit2 sky130_fd_sc_hd__buf_1
xbit3 delay3 vssa vssa vdda vdda bit3 sky130_fd_sc_hd__buf_1

* binary cells
xbinary0 vdda vssa nbias bit0 bias_p dump dac_binary
xbinary1a vdda vssa nbias bit1 bias_p dump dac_binary
xbinary1b vdda vssa nbias bit1 bias_p dump dac_binary
xbinary2a vdda vssa nbias bit2 bias_p dump dac_binary
xbinary2b vdda vssa nbias bit2 bias_p dump dac_binary
xbinary2c vdda vssa nbias bit2 bias_p dump dac_binary
xbinary2d vdda vssa nbias bit2 bias_p dump dac_binary
xbinary3a vdda vssa nbias bit3 bias_p dump dac_binary
xbinary3b vdda vssa nbias bit3 bias_p dump dac_binary
xbinary3c vdda vssa nbias bit3 bias_p dump dac_binary
xbinary3d vdda vssa nbias bit3 bias_p dump dac_binary
xbinary3e vdda vssa nbias bit3 bias_p dump dac_binary
xbinary3f vdda vssa nbias bit3 bias_p dump dac_binary
xbinary3g vdda vssa nbias bit3 bias_p dump dac_binary
xbinary3h vdda vssa nbias bit3 bias_p dump dac_binary

* unary cells
xunary1 vdda vssa nbias therm1 bias_p dump dac_unary
xunary2 vdda vssa nbias therm2 bias_p dump dac_unary
xunary3 vdda vssa nbias therm3 bias_p dump dac_unary
xunary4 vdda vssa nbias therm4 bias_p dump dac_unary
xunary5 vdda vssa nbias therm5 bias_p dump dac_unary
xunary6 vdda vssa nbias therm6 bias_p dump dac_unary
xunary7 vdda vssa nbias therm7 bias_p dump dac_unary
xunary8 vdda vssa nbias therm8 bias_p dump dac_unary
xunary9 vdda vssa nbias therm9 bias_p dump dac_unary
xunary10 vdda vssa nbias therm10 bias_p dump dac_unary
xunary11 vdda vssa nbias therm11 bias_p dump dac_unary
xunary12 vdda vssa nbias therm12 bias_p dump dac_unary
xunary13 vdda vssa nbias therm13 bias_p dump dac_unary
xunary14 vdda vssa nbias therm14 bias_p dump dac_unary
xunary15 vdda vssa nbias therm15 bias_p dump dac_unary

* standing current of 64 units
xbase1 vdda vssa nbias vdda bias_p dump dac_unary
xbase2 vdda vssa nbias vdda bias_p dump dac_unary
xbase3 vdda vssa nbias vdda bias_p dump dac_unary
xbase4 vdda vssa nbias vdda bias_p dump dac_unary

* output diodes and the mirror between them
xpdiode bias_p bias_p vring vring sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xpmirror bias_n bias_p vring vring sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xndiode bias_n bias_n vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Dump into a half-size replica of the bias_p diode rather than vdda, so a tail sits near the same voltage in both states and switching does not kick nbias. The bleed cell keeps the dump node from floating up when few cells are dumped.
xdump dump dump vring vring sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbleed vdda vssa nbias vdda dump dump dac_unary

* wire estimate, summing lines across 46 cells
cwire_p bias_p vssa 50f
cwire_dump dump vssa 50f

.ends
