# A ring that never ran got start pulses forever

The sequencer pulses ring_start low whenever the count has not moved over four references, because a latched ring also stops the watchdog's clock. The first cut did so without limit, so a ring that never runs cycled through 117 start pulses in 40 µs with no `band_fail` and no fault (logic bench, ring stopped from the start).

Three start pulses that leave the ring stopped now end the sequence in the failed state with `band_fail`, which the fault output carries. The count of pulses clears once the loop has closed, so a ring that latches once in a long run still gets its pulse (logic bench, ring latched after start).
