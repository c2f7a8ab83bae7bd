# Count sweep of the single capture

Before the second capture was added, `phase_sampler` captured the count once, on the retimed tap 10 edge, and the logic subtracted one from it from fraction 10 on (the sampler of commit 4fdee9d). That sampler was run once through the `count` bench at ss_hot (schematic), in a temporary copy of the bench with the old ports and the old decode rule. The stand-in ring, the counter, the phase buffers and the reference were those of the bench.

| figure | 640 MHz | 775 MHz |
|---|---|---|
| wrong phase words, of 64 | 5 | 6 |
| of which the count read exactly one period low, retimed edge present | 2 | 3 |
| of which no retimed edge came before the next reference | 3 | 3 |
| fractions of the wrong words | 10, 11 | 10, 11 |
| ref positions of the wrong words, LSB after ring node 0 | 7.875 to 8.875 | 7.375 to 8.625 |
| setup margin, worst over every reference | 536 ps | 364 ps |
| hold margin, worst over every reference | 386 ps | 261 ps |
| CPU, both runs | 746 s | |

Every wrong word lay within one LSB of the position where phase flop 10 decides, so all of them come from the race between the retiming flop and flop 10 that the architecture describes (Phase detector) and DR-20 found in the transistor loop. No other fraction read a wrong count, and the margins were ample at both frequencies.

Two kinds of failure showed. Where the retiming flop took ref on the same tap 10 edge on which flop 10 had already seen phase 10 high, the logic subtracted one from a count that was not one high, and the word came out exactly 16 LSB low. Where ref arrived within about 0.75 LSB of the tap 10 edge, the retiming flop gave no rising edge at all within the reference, and the count flops kept the previous reference's count (48 to 112 LSB off). The second kind comes partly from the bench. ref is high for only one DCO period and a 128th there, so its falling edge meets the same tap 10 edge one period later and can keep the retiming flop low on both. With the 12.5 ns high time of a real 40 MHz reference the retiming flop would take ref one period later, and most of those words would have been right. The first kind is the real fault. It is 16 LSB a time, as in the transistor loop at ss_hot.

The two captures now in the sampler each keep at least two LSB away from their own race, so neither kind can reach a word that the logic uses (see "Phase sampler: logic clock and retiming point").
