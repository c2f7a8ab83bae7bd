# Phase sampler: logic clock and retiming point

The first cut of `phase_sampler` gave the logic its clock from the retiming flop, so ref_clock was the first tap10 edge after ref. With the ring stopped, tap10 never moves, so the logic had no clock and the sequencer that starts the ring could never run. ref_clock is now a leaf of the ref tree, like the four branches that clock the phase flops. The retimed edge (ref_retimed) stays inside the sampler and clocks only the six count flops.

The logic subtracts one from the count when the code shows that ref came after phase 10, so the retiming flop must change its decision at the same ref position as flop 10 does. In the first cut it took ref from the tree's root through two inverters, and `benches/phase_sampler.sp` (schematic, tt, with kit inverters as phase drivers) showed the count moving on two to three LSB after flop 10. Taking ref through a branch-like leaf and then two more inverters, the retiming sweep (`benches/retime_sweep.py`, tt, schematic, real `phase_buffer` on every node) showed it moving on about one LSB before flop 10, because the retiming flop then saw ref later than the phase flops did. With ref straight from its own leaf the count moved on about one LSB after flop 10. ref for the retiming flop now comes from its own leaf through two inv_4, the first of which gives the complement. In the retiming sweep at tt the ring's phase was stepped by a quarter LSB a reference across fractions 9 to 11, and every decoded phase word lay 1 to 2 LSB behind the ring's own phase (the buffer's delay and the flops' aperture), with no step of 16 LSB where the count switched. The tap leads phase10 by 61 ps at tt, 86 ps at ss_hot and 41 ps at ff_cold (one `phase_buffer` with 54 fF on its output and 20 fF on its tap, schematic).

The decision is still a race between two flops at one ref position. The lock point is half a period away from it, but a phase step of 24 LSB from the lock point starts next to it (Architecture, Phase detector, and DR-14). The sweep at ss_hot and ff_cold has not been run yet, and it is on the pending list.
