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

Each divider's clock pin carries the clock input of one TSPC stage and one sky130_fd_sc_hd__inv_1 for the synchroniser. tap0 drives three such pins. The figures below are the charge drawn through the pin over one rising edge divided by the supply, from `benches/divider.sp` (schematic).

| load | tt | ss_hot | ff_cold |
|---|---|---|---|
| one TSPC clock input | 4.5 fF | 4.5 fF | 4.5 fF |
| one divider clock pin | 6.5 fF | 6.6 fF | 6.6 fF |
| tap0, three dividers | 19.5 fF | 19.7 fF | 19.7 fF |

## Counter timing

`benches/divider.sp` drives tap0 from a pulse source through a sky130_fd_sc_hd__inv_1 and a sky130_fd_sc_hd__inv_2 with a 5 fF wire estimate, at 640 MHz. Each count bit carries 10 fF of route and 2 fF for the sampler's flop input. The bench reads the count just before every following edge and checks that it steps by one and wraps at 64 (80 edges, one wrap). It also reads the count 1.1 ns after each edge, where the retimed reference samples it, and takes the time from each tap0 edge (50%) to the 50% crossing of every bit that toggles. The settling figures are the worst over all edges, and the table gives the count before the worst edge.

| 640 MHz, `benches/divider.sp`, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| tap0 rise, 20 to 80% | 156 ps | 201 ps | 134 ps |
| count[3:0] settled after the edge | 0.68 ns (63 to 0) | 0.89 ns (63 to 0) | 0.54 ns (63 to 0) |
| count[5:4] settled after the edge | 0.65 ns (47 to 48) | 0.86 ns (47 to 48) | 0.53 ns (15 to 16) |
| first change after the edge (count0) | 0.21 ns | 0.27 ns | 0.18 ns |
| next change after the edge, one period later | 1.77 ns | 1.83 ns | 1.74 ns |
| wrong steps, wrong reads at 1.1 ns | 0, 0 | 0, 0 | 0, 0 |
| out320 and out160 unlike count0 and count1 | 0 | 0 | 0 |

The count is stable from 0.89 ns to 1.74 ns after a tap0 edge over the three corners, which holds the sampling point of 1.1 to 1.2 ns with margin on both sides. The outputs rise 0.10 to 0.14 ns before count0 and count1 on the same edge, because the count bits carry the longer route.

## Highest clock

The same bench sweeps the clock over 70 pulses, from 900 MHz up in steps until the final count differs from the number of edges counted after reset. The tap-like driver is part of the bench, so the failing point may belong to the driver rather than the counter.

| `benches/divider.sp`, schematic | highest passing | first failing |
|---|---|---|
| tt | 3003 MHz, the end of the sweep | none |
| ss_hot | 2299 MHz | 2597 MHz |
| ff_cold | 3003 MHz, the end of the sweep | none |

## Power

At 640 MHz and tt in `benches/divider.sp` (schematic), `div16`, `div2` and `div4` together draw 0.24 mW from vddd, and the clk320 and clk160 buffers with their 200 fF loads draw 0.45 mW.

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
