#!/usr/bin/env python3
# ============================================================================
# eye_count.py           Eye height counted from one printed eye table
# ============================================================================
"""Usage: eye_count.py TABLE SIGN

TABLE is an eye table that `mirrorkit bench eye` leaves in its run folder
(time, load current, N1 currents of stage 5), and SIGN the sign of the
chain's gain (-1 for five inverting stages). Prints the height in uA and the
phase in ns at the best of 400 sampling offsets over two bits, apart from
the bench's own code."""

import bisect
import sys

BIT_RATE = 155.52e6
SETTLE_BITS, PERIOD_BITS, STEPS = 10, 127, 200


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sign = float(sys.argv[2])
    rows = [line.split() for line in open(sys.argv[1]) if line.strip()]
    times = [float(r[0]) for r in rows]
    values = [float(r[1]) for r in rows]
    period = 1 / BIT_RATE

    def at(t):
        k = bisect.bisect_right(times, t) - 1
        return values[k] + (t - times[k]) * (values[k + 1] - values[k]) / (times[k + 1] - times[k])

    register, bits = 0x7F, []
    for _ in range(SETTLE_BITS + PERIOD_BITS):
        bits.append((register >> 6) & 1)
        register = ((register << 1) | (((register >> 6) ^ (register >> 5)) & 1)) & 0x7F

    best = None
    for step in range(2 * STEPS):
        offset = step * period / STEPS
        sampled = [(bits[k], sign * at(k * period + offset))
                   for k in range(SETTLE_BITS, SETTLE_BITS + PERIOD_BITS)]
        height = min(v for b, v in sampled if b) - max(v for b, v in sampled if not b)
        if best is None or height > best[0]:
            best = (height, offset)
    print(f"height_ua = {1e6 * best[0]:.4f}")
    print(f"phase_ns = {1e9 * (best[1] % period):.4f}")


if __name__ == "__main__":
    main()
