# Ring bias: the pfet diode followed vring

With the nfet mirror into the pfet diode at L=1 (MN8 W=4, MN9 W=40), the ss_cold_high crossing read the bias_pf current 0.124% below its final value at the end of the wait (`make crossings DECKS=supply.py CROSSINGS=ss_cold_high`).

The diode's node pd sits about 1 V below vring, so MN9's drain moves with vring while the regulator settles. In a copy of the start-up deck at ff_hot_low, vring fell from 1.61 to 1.48 V between 0.6 and 1.1 µs after enable, and the diode's source-gate voltage fell by 6 mV with it as MN9's current followed its drain. At ff_hot_low the bypass ends at 0.94 µs, while vring is still settling, so the lines kept part of that move.

MN8 and MN9 are now W=16 and W=160 at L=4, the same ratio and overdrive with about a quarter of the output conductance. The same copy of the deck at ss_cold_high gave 0.051% low, and the crossing run 0.056% low.
