# Loop: a third of Kp with a ninth of Ki lets the locked loop fall back to the TDC's linear gain

In lock both detectors act as two-level detectors, whose gain rises as the phase at their input shrinks (design review DR-41). The in-lock gains therefore set the loop's bandwidth only through the jitter they leave. The first in-lock registers, a third of Kp with about a ninth of Ki (TDC mode 16 and 5 eighths, bang-bang mode 21 and 14), were run on the `model` bench with the ring's noise measured at every corner.

| corner | TDC mode in lock | TDC jitter | bang-bang mode in lock | bang-bang jitter |
|---|---|---|---|---|
| tt | 2.00 per LSB, 0.27 MHz, 0.86 dB | 78.0 ps | 0.09 per LSB, 0.05 MHz, 8.11 dB | 106.6 ps |
| ss_hot | 2.00 per LSB, 0.28 MHz, 0.85 dB | 56.7 ps | 3.20 per LSB, 0.67 MHz, 0.92 dB | 69.5 ps |
| ff_cold | 2.00 per LSB, 0.29 MHz, 0.81 dB | 81.1 ps | 0.08 per LSB, 0.05 MHz, 8.46 dB | 117.4 ps |

The loop no longer holds the phase within an LSB. The TDC then reads several levels and returns to its linear 2 per LSB, and the bang-bang flop's gain falls far below it, so the loop narrows to a few hundred kHz and leaves the DCO's noise in, mostly the bias lines' flicker (L(1 MHz) of −97.8, −98.1 and −99.3 dBc/Hz). The time-domain runs agree with the linearised loop (TDC mode at ss_hot: 56.7 ps against 59.3 ps linearised), and in bang-bang mode the phase strays past 4 LSB often enough that the acquisition gains return on 12 to 13% of the references. With the acquisition gains kept in lock, the same tt noise gave 12.7 ps in TDC mode.

The collapse is a threshold. Scanning the TDC in-lock gains on the ss_hot point, the loop stays at 2 per LSB up to about 28 eighths of Kp and jumps to 4 to 7 per LSB above it, where the DAC's lag raises the peaking at 1.2 times the gain past 1.5 dB. The in-lock gains were therefore chosen again by `make in-lock-gains` (note "Loop: in-lock gains"), with the peaking judged at every corner and 0.8 and 1.2 times the gain, and the jitter at tt from the time-domain run.

Figures are from `signoff sim signoff/pll.toml model --corner CORNER` on this branch with the first in-lock registers (model, on the schematic's block benches).
