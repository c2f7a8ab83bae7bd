# div16: late upper count bits at ss_hot

In the first cut of `div16`, count4 was a static kit flop clocked by ripple3 (q_n of the fourth TSPC stage) and count5 a second flop clocked by count4. The carry into count[5:4] therefore waited for all four TSPC stages and then one flop delay. In `benches/divider.sp` at ss_hot (schematic) count[5:4] settled 1.20 ns after the tap0 edge, and four of the 64 counts read at 1.1 ns after the edge were wrong (15 to 16, 31 to 32, 47 to 48 and 63 to 0). The same run at ff_cold gave 0.73 ns.

The fix clocks both upper flops from ripple1, with count2 and count3 (and count4 for count5) as enables through kit AND and XOR gates. The carry now skips two ripple stages and count5 no longer waits for count4. In the same bench at ss_hot count[5:4] settled in 0.86 ns and every sample at 1.1 ns was right. With the D pins of both count captures on the counter, `signoff sim signoff/pll.toml divider --corner ss_hot` gives 0.89 ns for count[5:4] and still no wrong sample. The enables change one TSPC stage and one gate delay after ripple1 rises, which is the hold margin of the two flops. You must keep that path if you resize the TSPC stages.
