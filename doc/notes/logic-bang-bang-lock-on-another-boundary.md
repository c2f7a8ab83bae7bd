# Logic: bang-bang lock lost on its own boundary

In bang-bang mode the filter reads only the phase 2 flop, whose boundary repeats every DCO period (16 LSB), so the loop settles on whichever boundary it reaches. Where the loop closed a few LSB past the target with the DCO still some hundreds of ppm off, the phase ran past half a period before the integrator had pulled the frequency in, and the loop settled one boundary on. The bang-bang lock window (p[7:4] held, the flop toggling) accepted that boundary and asserted lock, while the bad-reference test still judged |p − target| > 8 against the target taken when the loop closed. Every reference was then bad, loss of lock fell 64 references later, and band search started again. The lock that held came at 37 to 39 µs, against the specification's 25 µs. The two-reference rule for the acquisition gains read e against the same target, so it would also have kept a lock on another boundary at the acquisition gains.

The lock-time cold starts of the `logic` and `model` benches stopped at the first lock assertion, so a lock that fell again was never seen.

## Fix

`lock_detect` takes a lock point as lock rises: the target in TDC mode, and in bang-bang mode the phase 2 boundary nearest p. The bad-reference test and the acquisition-gain rule are judged against it, and the model's `LockDetect` does the same. TDC mode is unchanged, since its window closes only at the target.

The `logic` bench now has 90 cold starts (`held_*`) in forced bang-bang mode and with every code invalid, on the tt, ss_hot and ff_cold tables, at references of −60, 0 and +60 ppm and DCO shifts of −0.4 to +0.4% in 0.2% steps. Each is watched for 40 µs from reset and judged on the lock that holds to the end, which must rise within 25 µs with no loss of lock (row `lock_held_bb`). The `model` bench's cold starts also run to 40 µs and report the lock that holds.

| RTL | starts that miss | where |
|---|---|---|
| lock judged against the target | 3 of 90 | forced bang-bang at tt: reference +60 ppm with the DCO +0.4% and +0.0%, reference 0 ppm with the DCO +0.4% (loss of lock after the first lock at 21.6 to 22.9 µs) |
| lock judged against the lock point | 0 of 90 | held lock at 16.04 to 22.89 µs |

Both rows are from the `logic` bench with the same cases, Python DCO on the tables in `tests/cases`. A first grid of 30 starts with other seeds missed in 3 of 30 on the old RTL, at ss_hot and ff_cold, and passed in every start with the fix.
