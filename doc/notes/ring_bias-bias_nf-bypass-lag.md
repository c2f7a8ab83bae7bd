# Ring bias: the bias_nf bypass lagged

The bias_nf line sits near 1.1 V, where an nfet switch with its gate at vdda has too little gate drive. The first bypass on that line was a pfet_01v8 W=2 L=0.15 with its well on vdda, and with its well 0.7 V above its source it barely conducted. At tt, 0.5 µs after enable, bias_nf was still 50 mV below the diode's node nd.

An lvt pfet (W=2 L=0.35) in a well on nd followed nd with a time constant of about 60 ns at ff_cold, where the bypass ends 0.49 µs after enable. bias_nf was 0.7 mV below nd when the bypass ended, and `signoff sim signoff/pll.toml supply --corner ff_cold` read the bias_nf current 0.24% low at the end of the wait. At W=8 the line followed nd, but the channel charge that the switch left on the line at turn-off put the current 0.19% high at tt and ff_cold (copies of the bench's start-up deck).

The switch is now the lvt pfet W=8 L=0.35 with a half-size dummy (W=4) on the line, driven by the opposite phase, which takes that charge back. The bias_pf switch, an nfet_01v8 W=2 L=0.15, got a dummy of W=1 for the same reason. The bias_nf current is now within 0.037% of its final value at the end of the wait at every corner and crossing.
