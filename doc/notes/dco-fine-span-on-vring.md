# DCO: the fine span on vring

Moving the ring onto vring split each starving rail into a tuning part on the DAC's bias_p and bias_n and a fixed part on the filtered mirror. The fixed part sets the code-0 frequency and the tuning part the span, so their ratio decides whether adjacent bands still overlap by the specification's 25% at every corner.

| try | tuning pfet / nfet (µm) | fixed pfet / nfet (µm) | band 0 span | least overlap | result |
|---|---|---|---|---|---|
| 1 | 64 / 32 | 96 / 48 | 5 to 6% of f at tt | not run | band 15 at code 0 620 MHz at ff_cold, over the 576 MHz of `dco_low` |
| 2 | 96 / 48 | 64 / 32 | 10.9% at tt, 8.9% at ss_hot | 41.3% tt, 20.5% ss_hot | `band_overlap` missed at ss_hot (bands 3 and 4) |
| 3 | 96 / 48 | 48 / 24 | 14.6% tt, 12.1% ss_hot, 14.8% ff_cold | 55.5%, 37.9%, 62.1% | every DCO row met |

Try 1 came from single DCO points at tt and ff_cold, tries 2 and 3 from the `dco` bench at each corner (schematic, commits c1c1d40 and e01a8fa). The fixed mirror's two-branch copy and the doubled DAC that came after moved the least overlap of try 3 to 55.8, 41.2 and 62.3% (note "DCO band plan"). The span shrinks most at ss_hot because the inverters on 1.49 V, not the starving devices, then limit the edge rate near code 255. Less fixed current moves more of the rail's current onto the code, which widens the span there. With less current in the fixed pfet, band 0 at code 255 still rose from 811 to 830 MHz at ss_hot.

The tuning part's gate load doubled against the DAC's first design on vring, which slowed the DAC (note "Fine DAC").
