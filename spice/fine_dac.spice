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
xbinary0 vdda vssa nbias ncasc bit0 bias_p dump dac_binary
xbinary1a vdda vssa nbias ncasc bit1 bias_p dump dac_binary
xbinary1b vdda vssa nbias ncasc bit1 bias_p dump dac_binary
xbinary2a vdda vssa nbias ncasc bit2 bias_p dump dac_binary
xbinary2b vdda vssa nbias ncasc bit2 bias_p dump dac_binary
xbinary2c vdda vssa nbias ncasc bit2 bias_p dump dac_binary
xbinary2d vdda vssa nbias ncasc bit2 bias_p dump dac_binary
xbinary3a vdda vssa nbias ncasc bit3 bias_p dump dac_binary
xbinary3b vdda vssa nbias ncasc bit3 bias_p dump dac_binary
xbinary3c vdda vssa nbias ncasc bit3 bias_p dump dac_binary
xbinary3d vdda vssa nbias ncasc bit3 bias_p dump dac_binary
xbinary3e vdda vssa nbias ncasc bit3 bias_p dump dac_binary
xbinary3f vdda vssa nbias ncasc bit3 bias_p dump dac_binary
xbinary3g vdda vssa nbias ncasc bit3 bias_p dump dac_binary
xbinary3h vdda vssa nbias ncasc bit3 bias_p dump dac_binary

* unary cells
xunary1 vdda vssa nbias ncasc therm1 bias_p dump dac_unary
xunary2 vdda vssa nbias ncasc therm2 bias_p dump dac_unary
xunary3 vdda vssa nbias ncasc therm3 bias_p dump dac_unary
xunary4 vdda vssa nbias ncasc therm4 bias_p dump dac_unary
xunary5 vdda vssa nbias ncasc therm5 bias_p dump dac_unary
xunary6 vdda vssa nbias ncasc therm6 bias_p dump dac_unary
xunary7 vdda vssa nbias ncasc therm7 bias_p dump dac_unary
xunary8 vdda vssa nbias ncasc therm8 bias_p dump dac_unary
xunary9 vdda vssa nbias ncasc therm9 bias_p dump dac_unary
xunary10 vdda vssa nbias ncasc therm10 bias_p dump dac_unary
xunary11 vdda vssa nbias ncasc therm11 bias_p dump dac_unary
xunary12 vdda vssa nbias ncasc therm12 bias_p dump dac_unary
xunary13 vdda vssa nbias ncasc therm13 bias_p dump dac_unary
xunary14 vdda vssa nbias ncasc therm14 bias_p dump dac_unary
xunary15 vdda vssa nbias ncasc therm15 bias_p dump dac_unary

* standing current and dump bleed
* Steer 64 units into bias_p at every code, so the diode keeps its speed at code 0. Dump 64 more, so the
* dump diode mirrors bias_p's range and the two diodes draw a fixed 383 units from vring.
xstanding1 vdda vssa nbias ncasc vdda bias_p dump dac_unary
xstanding2 vdda vssa nbias ncasc vdda bias_p dump dac_unary
xstanding3 vdda vssa nbias ncasc vdda bias_p dump dac_unary
xstanding4 vdda vssa nbias ncasc vdda bias_p dump dac_unary
xbleed1 vdda vssa nbias ncasc vssa bias_p dump dac_unary
xbleed2 vdda vssa nbias ncasc vssa bias_p dump dac_unary
xbleed3 vdda vssa nbias ncasc vssa bias_p dump dac_unary
xbleed4 vdda vssa nbias ncasc vssa bias_p dump dac_unary

* output diodes and the mirror between them
* Units of 2 uA (two 1 uA devices) and diode fingers of 32 um (16 um for the bias_n diode) keep the current
* density that the ring's copy was measured at, and give the diodes the gm to drive the ring's 96/48 um gates.
* Flicker: 32 um2 of gate. L and the density belong to the copy, so area comes only with current, and 2 uA units
* buy twice the area of 1 uA units. White noise: 0.17 V of overdrive at code 0 to 0.40 V at code 255 (tt), set by
* the same density.
xpdiode bias_p bias_p vring vring sky130_fd_pr__pfet_01v8_lvt W=64 L=0.5 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 mult=1 m=1
* The copy matches xpdiode, so bias_n takes exactly the bias_p current.
xpmirror bias_n bias_p vring vring sky130_fd_pr__pfet_01v8_lvt W=64 L=0.5 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 mult=1 m=1
* Flicker: 16 um2 of gate, for the same reason as xpdiode. White noise: 0.11 V of overdrive at code 0 to 0.26 V
* at code 255 (tt), the tuning nfets' density at L=0.5.
xndiode bias_n bias_n vssa vssa sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 mult=1 m=1

* Dump into a copy of the bias_p diode, so a cascode drain sits in bias_p's range in both states.
xdump dump dump vring vring sky130_fd_pr__pfet_01v8_lvt W=64 L=0.5 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 mult=1 m=1

* cascode gate
* Four 2 uA branches, each a W=2 L=5.75 sink through a pfet mirror into a W=0.42 L=6 diode, set ncasc. That keeps
* the mirror drains 0.33 V up at ff_cold, their lowest, and leaves a cascode 0.12 V at ss_cold, where bias_p is
* lowest. The 8 uA charges ncasc and its 766 cascode gates while the bias generator's bypass is still on, so the
* cells start before nbias goes behind its filter. Cells that start later lift nbias through their mirrors' gates.
* The W=10 L=10 gate holds ncasc while the cells switch.
xcasc_sink casc_ref nbias vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=5.75 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=4 m=4
xcasc_ref casc_ref casc_ref vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
xcasc_source ncasc casc_ref vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
xcasc_diode ncasc ncasc vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 mult=4 m=4
xcasc_hold vssa ncasc vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* wire estimate, summing lines across 38 cells
cwire_p bias_p vssa 50f
cwire_dump dump vssa 50f

.ends
