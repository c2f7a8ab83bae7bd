# Dividers and output buffers

The counter and the two output dividers are built from one leaf cell, `tspc_div2`, a nine-transistor true single-phase clock flop whose q_n is fed back to its data input, so it toggles on every rising clock. Reset forces the first-stage node x high and q_n high. Whatever the clock phase at release, the first rising clock after it then toggles q, and q_n stays static in reset even with the clock stopped. Each stage is clocked by the q_n node of the one before, which rises when the previous q falls, so the chain counts up.

`div16` holds four ripple stages for count[3:0] and a two-bit synchronous counter of static kit flops for count[5:4]. Both upper flops are clocked by ripple1, the q_n of the second stage, with count2, count3 and count4 as enables. This keeps the carry into count[5:4] two ripple stages short of count3, and count5 settles with count4. `div2` is one stage and `div4` two. Their `out` is the q of the last stage, which equals count0 and count1 exactly when all three dividers leave reset together. The `out_buffer` for clk320 and clk160 is not part of `div2` or `div4` and is instanced beside them in `pll_core`.

`out_buffer` is a four-stage inverter chain tapered by about three a stage (0.84/0.42 µm up to 20/10 µm), so it does not invert.

## Ports

| cell | view | ports |
|---|---|---|
| `tspc_div2` | xschem leaf | vddd vssd clock reset_n q q_n |
| `out_buffer` | xschem leaf | vddd vssd in out |
| `div16` | SPICE | vddd vssd clock reset_n count0 count1 count2 count3 count4 count5 |
| `div2` | SPICE | vddd vssd clock reset_n out |
| `div4` | SPICE | vddd vssd clock reset_n out |

The block files do not include the leaf netlists or the kit's standard cells. A bench must include `build/netlist/tspc_div2.spice`, `build/netlist/out_buffer.spice` and the sky130_fd_sc_hd SPICE library under $PDK_ROOT.

## Reset

reset_n is asynchronous to tap0. Every divider retimes its release through two kit flops (sky130_fd_sc_hd__dfrtn_1) on the falling edge of an inverted copy of its clock, which is the rising edge of tap0. Assertion stays asynchronous. The counter, div2 and div4 therefore count from the third tap0 edge after reset_n rises, and count0 and count1 first rise on the same edge as the 320 MHz and 160 MHz outputs.

Note that the three synchronisers sample reset_n separately. If reset_n rises within the aperture of their first flops (a few picoseconds around a tap0 edge), they can resolve on different edges and the outputs then sit one tap0 period off the count. To remove this you can share one synchroniser, which needs a synchronised reset output on `div16` that drives the reset_n of `div2` and `div4`.

## Clock input

Each divider's clock pin carries the clock input of one TSPC stage and one sky130_fd_sc_hd__inv_1 for the synchroniser. tap0 drives three such pins. The figures below are the charge drawn through the pin over one rising edge divided by the supply, from `signoff sim signoff/pll.toml divider` at each corner (schematic).

| load | tt | ss_hot | ff_cold |
|---|---|---|---|
| one TSPC clock input | 4.5 fF | 4.7 fF | 4.2 fF |
| one divider clock pin | 6.5 fF | 6.6 fF | 6.6 fF |
| tap0, three dividers | 19.5 fF | 19.8 fF | 19.8 fF |

## Counter timing

`benches/divider.sp` drives tap0 from a pulse source through a sky130_fd_sc_hd__inv_1 and a sky130_fd_sc_hd__inv_2 with a 5 fF wire estimate, at 640 MHz. The phase sampler captures the count twice, on the retimed edges of tap 6 and tap 10, so every count bit drives the D pins of two sky130_fd_sc_hd__dfxtp_1 flops. Each bit carries 10 fF of route to the sampler, the sampler's own 2 fF wire estimate and 2 fF for each of the two D pins, 16 fF in all. count3 also drives the sky130_fd_sc_hd__clkbuf_1 that buffers it to the logic's reference watchdog in `pll_core`, and beyond the buffer the watchdog estimate of four dfrtp_1 flops and 67 fF of wire and further clock pins (note "count3: buffer for the reference watchdog"). Those flops run from the driver's supply, so the divider power leaves them out.

The D pins are capacitors, which keeps the run short. To check that 2 fF covers the real pin, the deck drives the D inputs of two lone kit dfxtp_1 flops, one with its clock held low and one with it held high, and integrates the charge through each over one rise and one fall. The bench stops with an error if the larger exceeds the capacitor. The kit's SPICE cell draws 1.16 fF at tt, 1.08 fF at ss_hot and 1.34 fF at ff_cold. The kit's Liberty tables list 1.58 to 1.77 fF for the same pin, because they include the cell's layout, and 2 fF covers both.

The bench reads the count just before every following edge and checks that it steps by one and wraps at 64 (80 edges, one wrap). It also reads the count 1.1 ns after each edge and takes the time from each tap0 edge (50%) to the 50% crossing of every bit that toggles. The settling figures are the worst over all edges, and the table gives the count before the worst edge. The transient runs with trap integration and at most 20 ps a step, 78 steps a clock period.

| 640 MHz, `signoff sim signoff/pll.toml divider`, schematic, with the count3 buffer | tt | ss_hot | ff_cold |
|---|---|---|---|
| tap0 rise, 20 to 80% | 156 ps | 201 ps | 134 ps |
| count[3:0] settled after the edge | 0.71 ns (63 to 0) | 0.92 ns (63 to 0) | 0.56 ns (63 to 0) |
| count[5:4] settled after the edge | 0.68 ns (47 to 48) | 0.89 ns (47 to 48) | 0.56 ns (15 to 16) |
| first change after the edge (count0) | 0.24 ns | 0.29 ns | 0.20 ns |
| next change after the edge, one period later | 1.80 ns | 1.86 ns | 1.76 ns |
| wrong steps, wrong reads at 1.1 ns | 0, 0 | 0, 0 | 0, 0 |
| out320 and out160 unlike count0 and count1 | 0 | 0 | 0 |

The row `count_settle` holds the worst of these settling times to 0.977 ns. With one capture (six flop pins, 12 fF a bit) the same deck gave 0.68, 0.89 and 0.54 ns at 10 ps a step. The second capture adds about 25 ps at ss_hot. The count3 buffer and the watchdog estimate add 5 to 9 ps to the settling of count[3:0] against the sign-off run of `.ci/run` on commit 194cb45. Over the three corners the count is stable from 0.92 ns to 1.76 ns after a tap0 edge. The outputs rise 0.12 to 0.17 ns before count0 and count1 on the same edge, because the count bits carry the longer route.

## Counting at 1400 MHz

The band search can run the ring up to 1334 MHz (ff_cold, band 0, code 255 in the `dco` bench), and the counter must count right there. After the 640 MHz run the same deck clocks the counter at 1400 MHz for 80 edges, stops the clock and runs 4 ns more. `benches/divider.py` then matches the crossings of every count bit with the edges on which the count carries into that bit, in order. A crossing that is missing, extra, earlier than its edge or two clock periods or more after it counts as one error, and so does a final count that differs from the number of edges counted, modulo 64. The row `count_rate` allows no error.

At 1400 MHz a ripple counter need not settle within one period, so the bench does not read the whole count at one instant. The latest bit still comes well inside two periods (1.43 ns) at every corner.

| 1400 MHz, `signoff sim signoff/pll.toml divider`, schematic, with the count3 buffer | tt | ss_hot | ff_cold |
|---|---|---|---|
| edges counted, from edge | 70, 11 | 71, 10 | 70, 11 |
| latest bit after its edge | 0.70 ns | 0.92 ns | 0.56 ns |
| errors | 0 | 0 | 0 |

## Highest clock

`make divider-sweep CORNER=ss_hot` runs the same check at 900, 1100, 1300, 1500, 1700, 2000, 2300, 2600 and 3000 MHz. Every point runs 75 edges past the reset release, so the count wraps once, and the steps are at most 1/50 of a period. It prints the errors at each point, the highest clock below the first failure (`count_max_mhz`) and the first failing clock. The tap-like driver is part of the bench, and near the failing point tap0 no longer reaches the supply, so the failing point may belong to the driver rather than the counter.

| `make divider-sweep`, schematic | highest passing | first failing | tap0 peak at the failing clock |
|---|---|---|---|
| tt | 2600 MHz | 3000 MHz | 1.34 V of 1.80 V |
| ss_hot | 2000 MHz | 2300 MHz | 1.37 V of 1.71 V |
| ff_cold | 3000 MHz, the end of the sweep | none | |

At tt and 3000 MHz count0 stops crossing mid-supply after its fourth change while count1 goes on toggling, so the first stage still divides but cannot swing its loaded output. At ss_hot and 2300 MHz count1 and count2 each toggle once too often and count[5:4] lag more than two periods behind their edges. At ss_hot 2600 MHz every edge is wrong, and at 3000 MHz count0 never rises. The earlier sweep, which compared only the final count after 70 edges on the lighter one-capture load, passed ss_hot up to 2299 MHz and tt to 3003 MHz. Every corner counts right at 1400 MHz with at least 600 MHz to spare.

## Run time

The sign-off bench took 84 CPU s at ss_hot, 73 CPU s at tt and 77 CPU s at ff_cold (`bench_cpu_s`) in the runs with the count3 buffer, one corner at a time while other simulations shared the machine. Nearly all of it is the two transients. The sweep took 1036, 1198 and 864 CPU s at ss_hot, tt and ff_cold, which is why it is a make target.

## Power

At 640 MHz and tt in `signoff sim signoff/pll.toml divider` (schematic, with the count3 buffer), `div16`, `div2` and `div4` and the count3 buffer together draw 0.26 mW from vddd, and the clk320 and clk160 buffers with their 200 fF loads draw 0.46 mW.

## Output buffer

`benches/out_buffer.sp` drives the buffer at 320 MHz from a sky130_fd_sc_hd__inv_1 into 200 fF.

| 320 MHz into 200 fF, `benches/out_buffer.sp`, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| rise, 10 to 90% | 138 ps | 160 ps | 117 ps |
| fall, 90 to 10% | 92 ps | 124 ps | 75 ps |
| delay, rising | 250 ps | 320 ps | 201 ps |
| delay, falling | 233 ps | 297 ps | 190 ps |
| duty cycle | 48.6% | 48.5% | 48.8% |
| power | 0.30 mW | 0.27 mW | 0.33 mW |

## Not yet covered

The crossings of the ranges (slow and cold, fast and hot at low supply) have not been run. The release of reset_n has not been swept across a tap0 edge, so the aperture in which the synchronisers disagree is not measured.
