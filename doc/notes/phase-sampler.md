# Phase sampler

The phase sampler is the loop's phase detector. At each rising edge of ref, sixteen sense-amplifier flops compare every ring phase with its complement and give a thermometer code. Two retiming flops, clocked by tap6 and tap10, each give a retimed ref edge on which six kit flip-flops capture the ring counter, and a leaf of the ref tree gives the logic its ref_clock. The leaf cell is `sa_flop` (xschem), and `phase_sampler` is hand-written SPICE above it in `spice/phase_sampler.spice`. Every figure below is from the schematic.

## sa_flop

The flop is a StrongARM latch followed by a NAND set-reset latch. While clock is low the latch nodes and the internal nodes are precharged to vddd and the set-reset latch holds the last decision. On the rising edge the side whose input is higher discharges first, so q is 1 when in_p was above in_n. The input pair is 3 µm wide to keep the random offset near 10 mV, and both inputs see the same devices, so their loads are equal.

| port | direction | use |
|---|---|---|
| vddd, vssd | supply | 1.8 V |
| clock | in | sampling edge, rising |
| in_p, in_n | in | compared at the rising edge of clock |
| q, q_n | out | q = 1 when in_p > in_n, held until the next rising edge |

Results from `benches/sa_flop.sp` (schematic). Clock-to-q is taken from the clock's midpoint to q's midpoint. The small inputs sit about vdd/2 behind 200 Ω and 50 fF, and their sign alternates every cycle.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| clock-to-q, full swing, q rising | 111 ps | 146 ps | 90 ps |
| clock-to-q, full swing, q falling | 159 ps | 214 ps | 125 ps |
| clock-to-q at ±100 mV, rising / falling | 221 / 269 ps | 305 / 374 ps | 154 / 189 ps |
| clock-to-q at ±10 mV, rising / falling | 298 / 348 ps | 410 / 483 ps | 204 / 241 ps |
| clock-to-q at ±1 mV, rising / falling | 415 / 468 ps | 521 / 597 ps | holds its state |
| ±0.1 mV | holds its state | holds its state | holds its state |
| aperture delay, clock midpoint to effective sampling instant | 79 ps | 110 ps | 63 ps |
| slowest latch decision, 1.7 GHz full-swing inputs, 9 edges | 162 ps | 228 ps | 117 ps |
| wrong decisions outside the aperture window, 9 edges | 0 | 0 | 0 |
| input charge per rising edge / vdd, clock low (precharge) | 2.3 fF | 2.4 fF | 2.5 fF |
| input charge per rising edge / vdd, clock high | 5.0 fF | 4.9 fF | 5.1 fF |
| clock input charge per rising edge / vdd | 8.5 fF | 8.4 fF | 8.7 fF |

The aperture delay is large because the clock edge from a clkbuf_4 branch rises in about 190 ps (10 to 90%) and the precharged internal nodes must fall by a threshold before the latch regenerates. It is common to all seventeen flops, so it shifts the code as a whole and does not move one phase against another. The aperture figure comes from a complementary pair with 50 fF nodes crossing 30 ps earlier against the clock on each cycle, which brackets the instant to ±8 ps.

The 1 mV case at ff_cold is described in the note "sa_flop holds its state at 1 mV at ff_cold". The offset from mismatch was not simulated. The 10 to 20 mV expected for this input pair amounts to about 0.3 ps at the 70 mV/ps differential slew of the phases.

## phase_sampler

| port | direction | use |
|---|---|---|
| vddd, vssd | supply | 1.8 V |
| ref | in | 40 MHz reference, drives one clkbuf_4 |
| phase0 ... phase15 | in | ring phases, phase<k> is in_p of flop k and in_n of flop k+8 |
| tap6, tap10 | in | clocks of the two retiming flops (one sa_flop clock input and 2 fF wire estimate each) |
| count0 ... count5 | in | ring counter, two dfxtp_1 D inputs each |
| code0 ... code15 | out | code<k> = 1 when phase<k> was above phase<k+8> at the ref edge |
| count_early0 ... count_early5 | out | count captured on ref retimed to the first rising edge of tap6 |
| count_late0 ... count_late5 | out | count captured on ref retimed to the first rising edge of tap10 |
| ref_clock | out | ref through a leaf of the ref tree, the logic's clock |

The ref tree is one clkbuf_4 root and four clkbuf_4 branches, each driving four flops and an 8 fF wire estimate. Flops k and k+8 sit on the same branch, so the two flops of a complementary pair always sample together. Each retiming flop is an sa_flop clocked by its tap, whose inputs are ref and its complement, taken from a leaf of the root through two inv_4. Its q drives a clkbuf_4 that clocks six count flops. The tap 6 path has a clkdlybuf4s25_1 and a clkbuf_1 ahead of that clkbuf_4, so its edge waits for count[5:0] to settle (`doc/notes/phase_sampler-retiming.md`). The logic takes the tap 10 capture when the fraction is below 8 and the tap 6 capture less one otherwise, so the capture in use is always at least two LSB from the race between its retiming flop and the phase flop of the same tap. The tables below are from the first cut, which had one capture on tap10 and took ref_clock from the retiming flop.

Results from `benches/phase_sampler.sp` (schematic). The phases come from pulse sources with 60 ps edges through 1 kΩ into a kit inv_4, with 50 fF on each phase node. Ref moves on by T/16 every reference (4T + T/16 apart), with the flop clock placed half a step after a phase edge less the aperture delay, so the effective sampling instant falls between two crossings.

| figure | tt | ss_hot |
|---|---|---|
| ref port to flop clock midpoint | 323 ps | 428 ps |
| skew between the four branches | 0.7 ps | 0.5 ps |
| tap10 midpoint to ref_clock midpoint | 313 to 380 ps | 413 to 560 ps |
| count3 falling after the tap0 edge that wraps count[3:0] | 474 ps | 463 ps |
| count4 rising after the tap0 edge of 15 to 16 | 715 ps | 804 ps |
| count5 rising after the tap0 edge of 31 to 32 | 983 ps | 1182 ps |
| wrong count samples, 17 references with samples 16 and 32 | 0 | 0 |
| codes different from the phases at the effective instant, 17 references | 0 | 1, a valid boundary code |
| code bits that changed after 0.6 ns in the reference period | 0 | 1 |
| charge per rising edge / vdd on each phase node, ref high, 16 nodes | 4.14 to 4.19 fF | 3.54 to 3.73 fF |
| the same, ref low | 3.18 to 3.19 fF | 2.72 to 2.76 fF |

The skew figures are those of the schematic, where the branches are identical. A branch loaded with 5 fF more than another comes 9.7 ps later (clkbuf_4 with four flops at tt), so you should hold the branch wire loads within 1 fF of each other in layout to keep the tree's skew under 2 ps.

The phase-node charge is integrated from 30 ps before to 60 ps after each rising midpoint. The bench's inv_4 has high-threshold pull-ups and its phase edges rise in about 240 ps and fall in about 100 ps at tt, so this window holds only part of each edge. Use it to compare the sixteen nodes, which agree within 1.4% at tt and 5% at ss_hot. For the absolute load, add per node the rising-edge charge of two flop inputs from the sa_flop table (about 4.7 fF with ref low and 10 fF with ref high) and the 4 fF wire estimate.

The same slow rising edges move every pair crossing below mid-supply (near 0.45 V at tt), where both inputs of the deciding flop are nearly off. This makes the bench pessimistic around the crossings, and the slow decision counted in the table at ss_hot happened at such a crossing. The codes were read 0.6 ns after the flop clock and again 0.2 ns before the next reference, and the controller reads them on the falling edge of ref_clock, half a reference period later.

### Decode convention

Each line is one reference. The code is written code15 first, and "last high" is the highest index k with code<k> = 1 and code<k+1> = 0. The position is the flop clock in steps of T/16 after the midpoint of the rising edge of phase0, and the effective sampling instant is about 0.8 step later at tt. Run `benches/phase_sampler.sp` at tt.

| reference | position | code15 ... code0 | last high | count_sample |
|---|---|---|---|---|
| 0 | 15.68 | 1111110000000011 | 1 | 4 |
| 1 | 0.68 | 1111100000000111 | 2 | 8 |
| 2 | 1.69 | 1111000000001111 | 3 | 12 |
| 3 | 2.68 | 1110000000011111 | 4 | 16 |
| 4 | 3.68 | 1100000000111111 | 5 | 20 |
| 5 | 4.68 | 1000000001111111 | 6 | 24 |
| 6 | 5.69 | 0000000011111111 | 7 | 28 |
| 7 | 6.68 | 0000000111111110 | 8 | 32 |
| 8 | 7.68 | 0000001111111100 | 9 | 36 |
| 9 | 8.68 | 0000011111111000 | 10 | 40 |
| 10 | 9.69 | 0000111111110000 | 11 | 44 |
| 11 | 10.68 | 0001111111100000 | 12 | 48 |
| 12 | 11.68 | 0011111111000000 | 13 | 53 |
| 13 | 12.68 | 0111111110000000 | 14 | 57 |
| 14 | 13.69 | 1111111100000000 | 15 | 61 |
| 15 | 14.68 | 1111111000000001 | 0 | 1 |

The count is the value after the last tap0 edge before the retiming tap10 edge. From reference 12 onwards (last high 13 to 0) ref_clock comes one DCO period later, so the count is one higher than the step of four alone gives (53 after 48). The same switch falls between last high 12 and 13 at ss_hot.

Note that this switch is two to three steps after the phase 10 crossing that the code flops see, while Architecture, Phase detector, subtracts one from the count where the code shows ref after phase 10. With that rule, references with last high 10 to 12 would read one count (16 LSB) low in this bench. Two things move the switch here: tap10 comes from a lightly loaded inv_2 and rises about one step before phase10, and ref reaches the retiming flop through two inv_1, ahead of the flop clocks that pass through the branch clkbuf_4. Either match the tap10 and ref paths to those of the phase flops or take the logic's threshold from this bench with the real phase_buffer.

### Boundary sweep

The boundary check sweeps ref across the crossing of phase 2 and phase 10 and counts, for each reference, the complementary pairs that agree and the transitions around the code. A code is valid when at most one pair agrees and the code has exactly two transitions (Architecture, Phase detector). The offset is the flop clock's midpoint less the crossing, both measured on the waveforms.

At tt (schematic) the 1 ps sweep ran from −81.2 to −71.2 ps, and all eleven codes were 1111100000000111, valid, with no pair agreeing. The flip of pair 2/10 lies earlier than −81 ps, outside that window, so the run did not place a reference on the crossing and the 0.1 ps sweep that followed (−76.7 to −75.8 ps) missed it too. That sweep shows that the placement itself works, since the measured offsets advanced by 0.1 ps a reference with under 0.1 ps of numerical scatter. The crossing in this bench sits near 0.45 V, and the aperture there is longer than the 79 ps that the sa_flop bench gives at mid-supply. The sweep has since been changed to start with 4 ps steps from 40 ps before the aperture and then to narrow to 1 ps and 0.1 ps about the flip it finds. That version has not been run, so the boundary-code check is still open for this block, and so is a sweep with device mismatch.

## Count carry at ss_hot

The count is sampled at tap10 plus the retiming delay, about 1.3 ns after the tap0 edge at tt and 1.4 to 1.55 ns at ss_hot. The two upper bits ripple through four TSPC stages and two static flip-flops, so a wrap of count[3:0] leaves them the least time. The bench checks this with a stand-in counter in which count0 to count3 switch 150 ps apart after each tap0 edge and count4 and count5 are kit dfrtp_1 flip-flops rippling from count3.

At ss_hot (schematic, `benches/phase_sampler.sp`) count5 settles 1.18 ns after the tap0 edge of 31 to 32, and both wrap samples (16 and 32) were right, with about 0.2 ns left before the setup time of the count flops. A real counter whose carry takes 1.6 ns, as estimated for the TSPC stages and static flip-flops of the divider, would be sampled before count[5:4] settle, and the frequency word would be 16 or 32 counts wrong on those references.

The proposed fix, not built, is to capture count[5:4] a second time four DCO periods after ref_clock and to use that capture whenever the first count[3:0] is below 8. A wrap then lies at least four periods before the second capture, and no new wrap can fall between the two captures. Check it on the `div16` bench at ss_hot with the real counter before you rely on the margin above.

Note also that the retiming flop took up to 560 ps at ss_hot when ref arrived just before tap10, against 413 ps elsewhere. There the retiming flop and flop 10 decide near the same instant, and the code's correction and the count must agree on which side of phase 10 ref fell. Architecture, Phase detector, keeps the locked loop half a period away from this point.

## Running the benches

Run the decks from a folder holding a copy of `build/dev/spiceinit` named `.spiceinit`, for example `ngspice -b benches/phase_sampler.sp`. Netlist `xschem/sa_flop.sch` into `build/netlist` first. For another corner, include `build/dev/header_ss_hot.spice` or `build/dev/header_ff_cold.spice` in place of the typical header. In `benches/phase_sampler.sp` you can set `sweeps` to 0 to skip the boundary sweep.

| bench | corner | CPU time |
|---|---|---|
| `benches/sa_flop.sp` | any | about 1 minute |
| `benches/phase_sampler.sp`, code and count part | tt, ss_hot | about 18 minutes |
| `benches/phase_sampler.sp`, boundary sweep | tt | about 5.5 minutes a sweep of 11 references |
