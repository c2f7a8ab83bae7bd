# Phase sampler: logic clock and retiming point

The first cut of `phase_sampler` gave the logic its clock from the retiming flop, so ref_clock was the first tap10 edge after ref. With the ring stopped, tap10 never moves, so the logic had no clock and the sequencer that starts the ring could never run. ref_clock is now a leaf of the ref tree, like the four branches that clock the phase flops. The retimed edges stay inside the sampler and clock only the count flops.

## Where each retiming flop decides

Each retiming flop must change its decision at the same ref position as the phase flop of its own tap. In the first cut ref reached the tap 10 retiming flop from the tree's root through two inverters, and `benches/phase_sampler.sp` (schematic, tt, with kit inverters as phase drivers) showed the count moving on two to three LSB after flop 10. Taking ref through a branch-like leaf and then two more inverters, the retiming sweep (a d_cosim script, schematic, tt, real `phase_buffer` on every node) showed it moving on about one LSB before flop 10, because the retiming flop then saw ref later than the phase flops did. With ref straight from its own leaf the count moved on about one LSB after flop 10. ref for each retiming flop therefore comes from its own leaf through two inv_4, the first of which gives the complement. The tap leads its phase by 61 ps at tt, 86 ps at ss_hot and 41 ps at ff_cold (one `phase_buffer` with 54 fF on its output and 20 fF on its tap, schematic).

The decision is still a race between two flops at one ref position. The sampler now captures the count on the retimed edges of taps 6 and 10, and the logic uses the tap 6 capture (less one) from fraction 8 on and the tap 10 capture below it, so the capture in use lies at least two LSB from its own race (Architecture, Phase detector). The `count` bench replaces the retiming sweep. It steps ref across the whole DCO period in quarter-LSB steps, on the real counter and phase buffers, and checks every phase word. What the single capture did in that bench is in "Count sweep of the single capture".

## Count bench results

The figures below are from the `count` bench (schematic) at each corner, with the sampler as it is now. Setup is the retimed edge less the latest settling of count[5:0] after any ring edge of the run, and hold is the earliest first change of count[5:0] after the next ring edge less the retimed edge. Both are the worst over the references on which the logic uses that capture, and the count flop's own setup time still has to come out of them. For a falling D the kit's Liberty gives dfxtp_1 a setup time of 0.26 to 0.28 ns at ss (1.60 V, 100 °C, clock and D edges under 0.1 ns), and its hold time is negative.

| corner | frequency | wrong words of 64 | tap 6 setup / hold | tap 10 setup / hold | count settles / first change | bench CPU |
|---|---|---|---|---|---|---|
| ss_hot | 640 MHz | 0 | 429 / 506 ps | 530 / 406 ps | 1070 / 447 ps | 520 s |
| ss_hot | 775 MHz | 0 | 325 / 337 ps | 358 / 306 ps | 1070 / 447 ps | |
| tt | 640 MHz | 0 | 450 / 623 ps | 623 / 455 ps | 840 / 358 ps | 679 s |
| tt | 775 MHz | 0 | 347 / 454 ps | 452 / 352 ps | 841 / 358 ps | |
| ff_cold | 640 MHz | 0 | 469 / 698 ps | 693 / 482 ps | 682 / 298 ps | 906 s |
| ff_cold | 775 MHz | 0 | 368 / 529 ps | 522 / 381 ps | 682 / 298 ps | |

The count times are taken from the ring node's edge at the stand-in source. The bench CPU covers both frequencies and was measured with other simulations sharing the machine.

## Tap 6 capture too early at 775 MHz

With the tap 6 retiming flop driving its clkbuf_4 directly, the `count` bench at ss_hot (schematic) read 2 of 64 words wrong at 775 MHz, each 128 LSB low. The tap 6 capture had read 40 for 48 and 56 for 0, so count3 and the upper bits had not yet changed. Its setup was 35 ps at 775 MHz and 139 ps at 640 MHz. Tap 6 lies 484 ps after ring node 0 at 775 MHz, and the phase buffer, the retiming flop and its clkbuf_4 add about 620 ps at ss_hot, so the edge came 1.105 ns after the ring edge. count3 ripples through four TSPC stages and settles 1.07 ns after it with the twelve count flops on the counter. The tap 10 capture sat well inside its window (358 ps setup, 306 ps hold).

A clkdlybuf4s25_1 and a clkbuf_1 now follow the tap 6 retiming flop, ahead of its clkbuf_4. They move the tap 6 edge 290 ps later at ss_hot and leave the tap 10 path alone. The delay sits after the retiming flop, so the race with phase flop 6 and the decode rule do not move. A clkdlybuf4s25_1 alone gave 251 ps of setup and 412 ps of hold at 775 MHz and ss_hot with no wrong word, but that setup is below the flop's Liberty figure, so the clkbuf_1 was added to centre the edge.

## Reading the bench

With two DCO periods a reference the count moves on by two, so a capture would read counts of one parity only. In the first runs the tap 6 capture read only odd counts, never met the slow carry into count3, and passed at ss_hot with 35 ps of setup. The bench therefore adds one DCO period every 16 references, so that each capture reads odd and even counts, and it takes the worst settling of the whole run against every retimed edge in use.

ref is high for one DCO period and a 128th, so near a tap's race its falling edge meets the same tap one period later, and the retiming flop of that tap can miss the reference altogether. Only the capture that the logic does not use is affected. With a real 40 MHz reference the flop would instead take ref one period later.

The bench runs over its CPU budget of 25 minutes for three corners. The runs above took 520, 679 and 906 CPU seconds (35 minutes in all) with other simulations sharing the machine. Sixteen pulse sources as the ring doubled the time points, because each of their corners breaks the time step, so the ring nodes are shaped from sines. Device bypass saved about 30%, and a capacitor of the same charge stands in for the clock pins of div2 and div4. Two DCO periods a reference is the least at which every retiming flop sees ref both high and low, so the 128 references need about 400 ns of simulation a corner, at 1.3 to 2.3 CPU seconds a nanosecond.
