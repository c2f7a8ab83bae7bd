# Ring bias: nbias with the DAC's load

This failure is closed for the fixed current and open for nbias. The `supply` bench then had no DAC on nbias, and there the fixed current was within 0.06% of its final value at the end of the 2 µs wait. In the chip the fine DAC's unit gates also sit on nbias, behind the bias generator's 100 kOhm filter.

Copies of the bench's start-up deck at tt, ss_cold, ff_hot_low and ss_cold_high were run with 320 unit gates on nbias (nfet_01v8 W=0.42 L=9.8, drains at 0.4 V), about the DAC once it carries only the tuning range and its standing current. nbias was then 0.18% low at tt when the fixed bypass ended at 0.69 µs, and still 0.040% low at 2 µs. The fixed current at the end of the wait was 1.1% low at tt, 4.6% low at ss_cold, 2.2% low at ff_hot_low and 1.7% low at ss_cold_high.

No timing of the fixed bypass can mend this, because nbias itself is not within a few thousandths of a per cent of its final value at 2 µs with that load, and a copy of it carries about ten times nbias's relative error in its current. The bias generator must settle nbias with the DAC's gates on it, for example through a stronger bypass that stays on until nbias has settled and leaves less charge when it opens, or it must give `ring_bias` a reference of its own that the DAC does not load. The check for it is the same start-up with the DAC's gates on nbias.

The fixed current no longer depends on nbias. `ring_bias` now takes nref, the bias generator's own diode node, and copies both branches of the bias generator's core so that it also ignores the shortfall that nbias's charging current leaves on nref (note "Ring bias: nref was still low at the end of the wait"). With the DAC's gates on nbias in the `supply` bench, the fixed current is within 0.057% of its final value at the end of the wait at every corner and crossing. nbias itself is still 0.33 to 0.92% low there, and that part of the failure stays open for the DAC's lines.
