# Ring bias: the bypass ended in nbias's dip

The first cut of `ring_bias` took 200 µA straight from nbias (nfet_01v8 W=40 and W=10, L=1), filtered the lines through 500 kOhm, and ended its bypass 1.23 µs after enable at tt, from a delay of res_xhigh_po_0p35 L=140 and a 30 × 30 µm MIM capacitor. `signoff sim signoff/pll.toml supply --corner tt` read the fixed current 1.19% low at the end of the wait.

The bias generator ends its own bypass about 1.07 µs after enable at tt, and its bypass switch leaves nbias about 1.6 mV (0.2%) low when it opens. nbias then recovers through the 100 kOhm filter over some 0.6 µs. The fixed bypass ended inside that dip. In a copy of the start-up deck with the same bypass timing, the pfet diode's gate was 4.3 mV above its final value at 1.2 µs, and the 500 kOhm filter then held the lines near it. The wide copies also added about 50 µm² of gate to nbias, and nbias was 0.0029% low at 2 µs against 0.0012% without them.

The bypass now ends at about 0.65 of the bias generator's delay (res_xhigh_po_0p35 L=175 and a 20 × 20 µm MIM capacitor), 0.49 to 0.98 µs after enable, while nbias is still held by the bias generator's diode. The filter resistor is 1 MOhm, so the dip moves the lines by less than 0.1 mV at tt. The copy from nbias is a single W=4 L=1 device of 20 µA, mirrored up to 200 µA. The fixed current is now within 0.06% of its final value at the end of the wait at every corner and crossing (note "Ring bias").
