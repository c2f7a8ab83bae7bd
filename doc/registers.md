# Control registers

The control logic (`pll_ctrl`) has sixteen 8-bit registers on a simple synchronous port clocked by ref_clock. To write, you present reg_address and reg_write_data with reg_write high, and the register takes the value on the next rising edge of ref_clock. To read, you present reg_address and the value appears on reg_read_data after the next rising edge, because the read data is registered.

reset_n clears every register to the reset value below at once. Its release is synchronised to ref_clock by two flops, so writes are accepted from the third rising edge after reset_n goes high.

## Register map

| address | name | access | reset | contents |
|---|---|---|---|---|
| 0x0 | control | read/write | 0x00 | enable, mode, manual and gain page bits (below) |
| 0x1 | band | read/write | 0x08 | band [3:0] used in manual mode |
| 0x2 | fine | read/write | 0x80 | fine code the loop starts from, and holds while it is open |
| 0x3 | target | read/write | 0x02 | target phase word in manual mode |
| 0x4 | gain scale | read/write | 0x40 | gain scale in manual mode, 1.0 = 0x40 |
| 0x5 | TDC proportional gain | read/write | 0x06 | acquisition gain on e in units of 1/16; e moves by 2 for each LSB, so 0x06 is Kp = 3/4 per LSB. The in-lock Kp with the gain page set |
| 0x6 | TDC integral gain | read/write | 0x06 | acquisition gain on e in units of 1/1024; 0x06 is Ki = 3/256 per LSB. The in-lock Ki with the gain page set |
| 0x7 | bang-bang proportional gain | read/write | 0x08 | acquisition Kp in units of 1/16 (0x08 is 1/2). The in-lock Kp with the gain page set |
| 0x8 | bang-bang integral gain | read/write | 0x18 | acquisition Ki in units of 1/1024 (0x18 is 3/128). The in-lock Ki with the gain page set |
| 0x9 | start wait | read/write | 0x50 | references between bias enable and ring start (0x50 is 2 µs at 40 MHz) |
| 0xA | status | read, write 1 to clear bits 1, 6 and 7 | 0x00 | loop state (below) |
| 0xB | invalid-code count | read, any write clears | 0x00 | invalid TDC codes while the loop is closed, saturating at 255 |
| 0xC | band in use | read | 0x08 | band [3:0] driven to the ring |
| 0xD | fine in use | read | 0x80 | fine code driven to the DAC |
| 0xE | gain scale in use | read | 0x40 | gain scale applied to the loop filter |
| 0xF | phase word | read | 0x00 | last phase word p |

| control bit | name | use |
|---|---|---|
| 0 | enable | starts the sequence when set, and returns every analog control to its reset state when cleared. Set it only once vdda has settled within its range (below) |
| 2:1 | mode | 0 automatic, 1 TDC, 2 bang-bang, 3 reserved (acts as automatic) |
| 3 | manual | takes band, fine, target and gain scale from the registers and closes the loop without band search or calibration |
| 4 | gain page | selects which gain set addresses 0x5 to 0x8 reach: the acquisition gains when clear, the in-lock gains when set |

| status bit | name | meaning |
|---|---|---|
| 0 | lock | lock detected |
| 1 | loss of lock | set when lock is lost, kept until you write 1 to this bit |
| 2 | band_fail | band search found no band that holds the target |
| 3 | cal_fail | gain calibration fell outside 0.5 to 2 times nominal |
| 4 | bang-bang | the loop runs in bang-bang mode |
| 5 | closed | the loop is closed |
| 6 | reference lost | the watchdog found the reference missing, kept until you write 1 to this bit |
| 7 | ring restarted | the ring was found stopped and got a start pulse, kept until you write 1 to this bit |

The fault output is the OR of band_fail and cal_fail.

## Gain sets

The loop filter holds two gain sets for each mode. The acquisition gains pull the loop in and hold it until lock is asserted. From the reference edge that asserts lock, the filter uses the in-lock gains. In lock the TDC mostly reads e = +1 or −1 and acts as a two-level detector whose gain is set by the jitter, about four times the linear gain (7 to 9 per LSB against 2), so the locked loop runs far wider than the acquisition loop (design review DR-41). The in-lock gains trade that loop's peaking against the random jitter, and their reset values keep the jitter rows of the specification met first (note "Loop: in-lock gains"). They are chosen again whenever the DCO's noise changes.

Both sets share addresses 0x5 to 0x8, and the gain page bit in control picks the set that a write or a read reaches. The page bit changes nothing else, so you can write control with the page bit set and the same enable, mode and manual bits without disturbing the loop. The in-lock gains are in eighths of the unit of the acquisition gain at the same address, so an in-lock value of 8 equals an acquisition value of 1.

| address | page 0 (acquisition) | page 1 (in lock) | page 1 reset value |
|---|---|---|---|
| 0x5 | TDC Kp, units of 1/16 | TDC Kp, units of 1/128 | 0x10 (1/3 of the acquisition reset value) |
| 0x6 | TDC Ki, units of 1/1024 | TDC Ki, units of 1/8192 | 0x18 (1/2 of the acquisition reset value) |
| 0x7 | bang-bang Kp, units of 1/16 | bang-bang Kp, units of 1/128 | 0x10 (1/4 of the acquisition reset value) |
| 0x8 | bang-bang Ki, units of 1/1024 | bang-bang Ki, units of 1/8192 | 0x18 (1/8 of the acquisition reset value) |

The filter returns to the acquisition gains whenever lock falls, that is when the loop opens, the mode changes or lock is lost. While lock is held, two consecutive references with the sampled phase more than 2 LSB from the lock point (|e| > 4 measured from it) bring the acquisition gains back at the edge of the second one, so that a sudden step of the DCO's frequency or of the reference's phase is pulled in at the faster gains (DR-44). In bang-bang mode a reference with an invalid code also brings them back when the phase 2 flop has read one level for 12 or more references in a row, because the count-only word keeps e at −3 until the phase is 8 LSB off (DR-52). With valid codes this is left to e, since a loop in lock holds the flop at one level for 12 references or more from its own jitter. Lock stays asserted, and the loss-of-lock count runs on as before. The in-lock gains return after 128 consecutive references that pass the lock criterion of the mode in use (below), counted from the reference after the acquisition gains came back. No status bit shows the gain set in use.

A change of gain set leaves the integrator, the output level and the sigma-delta as they are, and changes only the terms of the next update.

## Automatic start

With enable set and manual clear, the sequencer brings the PLL to lock by itself. You only need to write the control register (0x01 for automatic mode, 0x03 to force TDC mode, 0x05 to force bang-bang mode). At 40 MHz the whole sequence took 13.96 to 14.88 µs in TDC mode and 16.66 to 18.95 µs in forced bang-bang mode in the logic bench's cold starts on the tt and ss_hot tuning tables. Over 90 cold starts in forced bang-bang mode and with every code invalid, on the tt, ss_hot and ff_cold tables with the reference up to 60 ppm off and the DCO shifted by up to 0.4%, the lock that held took 16.04 to 22.89 µs, with no loss of lock (Python DCO, README, Logic).

Set enable only once vdda has settled within its range. bias_enable follows it at the next reference edge, and the bandgap's output filter is bypassed only for the first 1.07 to 2.15 µs after that (note "Bandgap"). A reference voltage that is still following a ramping vdda when the bypass ends then settles through the filter, which takes about 0.3 ms, so band search and calibration would run on a low and drifting ring supply. Where the logic's supply comes up before the analog one, hold enable clear until vdda is up.

| step | what happens | references |
|---|---|---|
| bias | bias_enable high, the ring held by ring_start low while the bias and supply settle | start wait (80) |
| ring and divider | ring_start high, then divider_reset_n high | 3 |
| band search | four bisection steps at code 128, band 0 being the fastest, then both candidate bands at codes 0 and 255 | about 100 (TDC), 130 (bang-bang) |
| calibration | the code interpolated on the half of the chosen band that holds the target, from its sums at codes 0, 128 and 255 (from the ends alone where band search has no code-128 sum of that band), the gain over 64 codes about it, the gain scale, a second correction, and in bang-bang mode a third over 128 references | about 80 (TDC), 270 (bang-bang) |
| loop closed | the target is the phase 2 boundary nearest the phase word, the integrator starts at the corrected code | |
| lock | 128 references on the lock criterion of the mode in use | 128 or more |

Each frequency measurement waits 3 references after a band change and 8 after a code change, because a large code step leaves the DAC a few LSB off for about 300 ns. It then adds up the frequency words of 8 references in band search and 16 in calibration. In bang-bang mode the measurements at codes 0 and 255 and those of calibration take twice as many, because a count-only word resolves only 16 LSB. Where any code in the window is invalid, the sum of the count-only words is used instead, in steps of 16 LSB, so the mean is still (p[N] − p[0])/N.

Band search keeps, of the two bands either side of the target at code 128, the one whose fine range leaves the target more room on its shorter side. It sets band_fail if neither band holds the target between codes 0 and 255, or if the watchdog counted four to seven count[3] periods between reference edges that arrived, twice in a row, during the search, which means a ring three or more times too fast. A gap in the reference during a measurement discards that measurement, which is taken again at the same band and code, and a second gap in one search also sets band_fail. A gap that began during the search restarts the sequence once the search has found its band. band_fail stops the sequence with the loop open until you clear enable, and no queued restart clears it.

Calibration scales the loop gains by 64 times the nominal DCO gain (0.128 LSB a reference per code, 320 kHz at 640 MHz) over the measured gain. It sets cal_fail where the scale falls outside 32 to 128, that is a gain outside 0.5 to 2 times nominal, and then keeps the scale at 64. The loop still closes.

| condition | criterion |
|---|---|
| lock, TDC mode | 128 consecutive references with a valid code and e = +1 or −1 (within 65 ppm) |
| lock, bang-bang mode | 128 consecutive references with p[7:4] unchanged and the phase 2 flop toggling at least every 16 references |
| lock point | taken as lock rises: the target in TDC mode, and in bang-bang mode the phase 2 boundary nearest p, which can lie a whole DCO period or more from the target |
| bad reference | \|p − lock point\| above 8 LSB, or p moving by 16 LSB or more from one reference to the next |
| loss of lock | 64 bad references, the count cleared only by 16 consecutive good ones |
| acquisition gains back in lock | two consecutive references more than 2 LSB from the lock point, or in bang-bang mode an invalid code with the phase 2 flop at one level for 12 references or more |
| in-lock gains again | 128 consecutive references on the lock criterion of the mode in use |
| fallback to bang-bang | more than 4 invalid codes in a window of 64 references, automatic mode only |
| ring stopped | the tap 10 count unchanged over four references |
| reference missing (gap) | eight count[3] periods without a reference edge |

A loss of lock restarts the sequence at band search. A change of mode while locked restarts the lock window, so lock falls for 128 references, but it does not set loss of lock. The fallback to bang-bang mode holds until the sequence restarts. A stopped ring gets a two-reference start pulse and the sequence restarts at band search, because a latched ring also stops count[3] and with it the watchdog. The watchdog runs on count[3], so it still counts when the reference stops: the lock output falls within about eight count[3] periods (0.225 µs in lock at 40 MHz), and the sequence restarts at band search once the reference returns.

## Manual start

Manual mode starts the loop from a known band, fine code, target and gain scale, which is how the transistor loop bench uses the IP. It does no band search or calibration, and a loss of lock is only flagged. After reset you write band, fine, target and gain scale, optionally the start wait, and then control with enable and manual set (0x0B for TDC mode). The sequencer then steps the analog controls one after the other.

| rising edge after the control write | event |
|---|---|
| 1 | bias_enable high |
| start wait + 2 | ring_start high |
| start wait + 4 | divider_reset_n high |
| start wait + 7 | loop closed, integrator preset to the fine register |

## Loop filter arithmetic

The phase error is e = 2(p − target) + 1, where p = 16·count[3:0] + fraction and p − target wraps to −128..127, so e is odd and lies in −255..255. In bang-bang mode e is +1 when the phase 2 flop read high and −1 when it read low. A positive e means the DCO is ahead, so the fine code goes down.

The gain scale s is unsigned with 1.0 = 64, which covers the calibration range of 0.5 to 2 (32 to 128) with a step of 1/64. Each of the eight gains is multiplied by s once per reference, so a change to a gain or to the scale takes effect one reference later. The integrator and the output level hold 8 integer and 19 fraction bits of a fine code, so every term is exact. With kp and ki the acquisition gains and kpl and kil the in-lock gains of the mode in use:

| quantity | value in 1/524288 (2⁻¹⁹) code |
|---|---|
| proportional term P, acquisition | 512·kp·s·e |
| integral step I, acquisition | 8·ki·s·e |
| proportional term P, in lock | 64·kpl·s·e |
| integral step I, in lock | kil·s·e |
| integrator | clamp(integrator − I) |
| output level | clamp(integrator − P), using the new integrator |

clamp limits a value to 0..0x7F80000, so the output code stays within 0..255 and the integrator cannot wind up. With the acquisition reset gains and s = 64, P is 3e/8 code and I is 3e/512 code. With the in-lock reset gains, P is e/8 code and I is 3e/1024 code in TDC mode. The integrator steps by exactly the same amount for e = +1 and −1 in both gain sets at every gain scale.

A first-order sigma-delta adds the carry of a 4-bit accumulator, fed with bits [18:15] of the output level, to bits [26:19], and the result drives fine. In TDC mode an invalid code leaves the integrator and the output level unchanged, while the sigma-delta keeps running. In bang-bang mode every reference updates the filter.

Code and count are captured on the falling edge of ref_clock after the sampling edge. The decoded words are registered on the next rising edge, and the fine code on the one after, so a sample taken at reference edge n moves the DAC at edge n + 2.
