# DCO ring: common-mode latch

In common mode the eight `dco_cell` stages are eight plain inverters in a loop, so the ring has a static solution in which both outputs of every stage sit at the same rail and alternate from stage to stage. The cross-coupled keeper only breaks that state if it is nearly as strong as the stage inverter, which costs too much speed. With the keeper at a quarter of the inverter (and also at 3/10), a transient started from that state with 0.2 V of differential offset stayed latched for 12 ns at tt and ss_hot (a copy of `benches/dco_ring.sp` with the ring nodes preset, band 0, code 255, schematic).

The first two start holds lost against stage 0. With a 2 µm pull-up on ring1 and a 1 µm pull-down on ring9 the ring kept moving while held, and with 6 µm and 3 µm the operating point at ss_hot (band 0, code 255) landed in the latched state, so the ring never started. The pull-up was widened to 12 µm, which holds ring1 and ring9 at least 0.75 V apart at every corner run, so stage 1 regenerates a clean differential state and the ring starts in its fundamental mode.

You must therefore never rely on the ring recovering by itself. Start it from a low `start` after power-up, and pulse `start` low again whenever the ring is found stopped. Every ring node carries the same pair of hold devices, switched off on the other fourteen nodes, so the extra junction load does not skew the phases.
