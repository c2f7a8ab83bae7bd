# Ring bias: the off pull leaked at ff and 125 °C

At the ff_hot_low crossing (`make crossings DECKS=supply.py CROSSINGS=ff_hot_low`) the bias_pf current was 0.73% above its final value at the end of the wait, and 0.08% above at ff_hot_high.

The operating point had bias_pf 2.5 mV above the pfet diode's gate at ff_hot_low. The pull that holds bias_pf at vring while enable is low, a pfet_01v8 W=1 L=0.15, carried 1.7 nA there with its gate 0.23 V above its source, most of the current through the 1 MOhm filter resistor. The line reaches that offset only with the filter's time constant of about 15 µs, so at 2 µs it was still close to the diode and the final value was the one that had moved.

Both off pulls are now W=0.5 L=1. The offset at ff_hot_low is 1 µV, and the bias_pf current is 0.027% above its final value there and 0.016% above at ff_hot_high. They need little strength, since they only hold the lines while the ring is disabled.
