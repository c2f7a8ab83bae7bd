# Phase sampler: logic clock and retiming point

The first cut of `phase_sampler` gave the logic its clock from the retiming flop, so ref_clock was the first tap10 edge after ref. With the ring stopped, tap10 never moves, so the logic had no clock and the sequencer that starts the ring could never run. ref_clock is now a leaf of the ref tree, like the four branches that clock the phase flops. The retimed edge (ref_retimed) stays inside the sampler and clocks only the six count flops.

The logic subtracts one from the count when the code shows that ref came after phase 10, so the retiming flop must change its decision at the same ref position as flop 10 does. In the first cut it took ref from the tree's root through two inverters, and `benches/phase_sampler.sp` (schematic, tt, with kit inverters as phase drivers) showed the count moving on two to three LSB after flop 10. Taking ref through a branch-like leaf and then two more inverters, the retiming sweep (`benches/retime_sweep.py`, tt, schematic, real `phase_buffer` on every node) showed it moving on about one LSB before flop 10, because the retiming flop then saw ref later than the phase flops did. ref for the retiming flop now comes straight from its own leaf, so it sees ref as the phase flops do, and its aperture roughly makes up for the lead of tap10 on phase10.

The decision is still a race between two flops at one ref position. The lock point is half a period away from it, but a phase step of 24 LSB from the lock point starts next to it (Architecture, Phase detector, and DR-14). The sweep at ss_hot and ff_cold has not been run yet, and it is on the pending list.
