# Control registers

The control logic (`pll_ctrl`) has sixteen 8-bit registers on a simple synchronous port clocked by ref_clock. To write, you present reg_address and reg_write_data with reg_write high, and the register takes the value on the next rising edge of ref_clock. To read, you present reg_address and the value appears on reg_read_data after the next rising edge, because the read data is registered.

reset_n clears every register to the reset value below at once. Its release is synchronised to ref_clock by two flops, so writes are accepted from the third rising edge after reset_n goes high.

## Register map

| address | name | access | reset | contents |
|---|---|---|---|---|
| 0x0 | control | read/write | 0x00 | enable, mode and manual bits (below) |
| 0x1 | band | read/write | 0x08 | band [3:0] used in manual mode |
| 0x2 | fine | read/write | 0x80 | fine code the loop starts from, and holds while it is open |
| 0x3 | target | read/write | 0x02 | target phase word in manual mode |
| 0x4 | gain scale | read/write | 0x40 | gain scale in manual mode, 1.0 = 0x40 |
| 0x5 | TDC proportional gain | read/write | 0x06 | gain on e in units of 1/16; e moves by 2 for each LSB, so 0x06 is Kp = 3/4 per LSB |
| 0x6 | TDC integral gain | read/write | 0x06 | gain on e in units of 1/1024; 0x06 is Ki = 3/256 per LSB |
| 0x7 | bang-bang proportional gain | read/write | 0x08 | Kp in units of 1/16 (0x08 is 1/2) |
| 0x8 | bang-bang integral gain | read/write | 0x10 | Ki in units of 1/1024 (0x10 is 1/64) |
| 0x9 | start wait | read/write | 0x50 | references between bias enable and ring start (0x50 is 2 µs at 40 MHz) |
| 0xA | status | read, write 1 to clear bit 1 | 0x00 | loop state (below) |
| 0xB | invalid-code count | read, any write clears | 0x00 | invalid TDC codes while the loop is closed, saturating at 255 |
| 0xC | band in use | read | 0x08 | band [3:0] driven to the ring |
| 0xD | fine in use | read | 0x80 | fine code driven to the DAC |
| 0xE | gain scale in use | read | 0x40 | gain scale applied to the loop filter |
| 0xF | phase word | read | 0x00 | last phase word p |

| control bit | name | use |
|---|---|---|
| 0 | enable | starts the sequence when set, and returns every analog control to its reset state when cleared |
| 2:1 | mode | 0 automatic, 1 TDC, 2 bang-bang, 3 reserved (acts as automatic) |
| 3 | manual | takes band, fine, target and gain scale from the registers and closes the loop without band search or calibration |

| status bit | name | meaning |
|---|---|---|
| 0 | lock | lock detected |
| 1 | loss of lock | set when lock is lost, kept until you write 1 to this bit |
| 2 | band_fail | band search found no band that holds the target |
| 3 | cal_fail | gain calibration fell outside 0.5 to 2 times nominal |
| 4 | bang-bang | the loop runs in bang-bang mode |
| 5 | closed | the loop is closed |

The fault output is the OR of band_fail and cal_fail. In automatic mode the logic now runs in TDC mode and the sequence stops after the divider starts, because band search and calibration are not yet in place. Lock detection is also not yet in place, so lock, loss of lock, band_fail and cal_fail stay low.

## Manual start

Manual mode starts the loop from a known band, fine code, target and gain scale, which is how the transistor loop bench uses the IP. After reset you write band, fine, target and gain scale, optionally the start wait, and then control with enable and manual set (0x0B for TDC mode). The sequencer then steps the analog controls one after the other.

| rising edge after the control write | event |
|---|---|
| 1 | bias_enable high |
| start wait + 2 | ring_start high |
| start wait + 4 | divider_reset_n high |
| start wait + 7 | loop closed, integrator preset to the fine register |

## Loop filter arithmetic

The phase error is e = 2(p − target) + 1, where p = 16·count[3:0] + fraction and p − target wraps to −128..127, so e is odd and lies in −255..255. In bang-bang mode e is +1 when the phase 2 flop read high and −1 when it read low. A positive e means the DCO is ahead, so the fine code goes down.

The gain scale s is unsigned with 1.0 = 64, which covers the calibration range of 0.5 to 2 (32 to 128) with a step of 1/64. Each gain is multiplied by s once per reference, so a change to a gain or to the scale takes effect one reference later. The filter then works in 1/256 of a fine code:

| quantity | value in 1/256 code |
|---|---|
| proportional term P | floor((kp·s·e + 2)/4) |
| integral step I | floor((ki·s·e + 128)/256) |
| integrator | clamp(integrator − I) |
| output level | clamp(integrator − P), using the new integrator |

Both terms are rounded half up. clamp limits a value to 0..0xFF00, so the output code stays within 0..255 and the integrator cannot wind up. With the nominal gains and s = 64, P is 3e/4 code and I is 3e/256 code.

A first-order sigma-delta adds the carry of a 4-bit accumulator, fed with bits [7:4] of the output level, to bits [15:8], and the result drives fine. In TDC mode an invalid code leaves the integrator and the output level unchanged, while the sigma-delta keeps running. In bang-bang mode every reference updates the filter.

Code and count are captured on the falling edge of ref_clock after the sampling edge. The decoded words are registered on the next rising edge, and the fine code on the one after, so a sample taken at reference edge n moves the DAC at edge n + 2.
