#!/usr/bin/env python3
# ============================================================================
# eye_svg.py             Eye diagram of one eye bench run as SVG
# ============================================================================
"""Usage: eye_svg.py TABLE PHASE_NS TITLE > EYE.svg

TABLE is the eye.txt, eye_worst.txt or eye_quiet.txt that `mirrorkit bench
eye` leaves in its run folder (time, load current, N1 currents of stage 5).
PHASE_NS is the phase that the bench printed for it."""

import sys

BIT_RATE = 155.52e6
SETTLE_BITS = 10
PERIOD_BITS = 127
POINTS_PER_BIT = 32
WIDTH, HEIGHT, MARGIN = 480, 300, 40


def read(path):
    times, values = [], []
    with open(path) as table:
        for line in table:
            words = line.split()
            if not words:
                continue
            if len(words) < 2:
                sys.exit(f"eye_svg: short line '{line.strip()}' in {path}")
            times.append(float(words[0]))
            values.append(float(words[1]))
    if len(times) < 2:
        sys.exit(f"eye_svg: no waveform in {path}")
    return times, values


def at(times, values, t):
    low, high = 0, len(times) - 1
    if not times[0] <= t <= times[-1]:
        sys.exit(f"eye_svg: {t:e} s lies outside the waveform")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    share = (t - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    times, values = read(sys.argv[1])
    phase = float(sys.argv[2]) * 1e-9
    title = sys.argv[3]
    period = 1 / BIT_RATE

    # two bits per trace, the sampling phase in the middle
    traces = []
    for bit in range(SETTLE_BITS, SETTLE_BITS + PERIOD_BITS - 1):
        start = bit * period + phase - period
        if start < times[0] or start + 2 * period > times[-1]:
            continue
        traces.append([1e6 * at(times, values, start + k * period / POINTS_PER_BIT)
                       for k in range(2 * POINTS_PER_BIT + 1)])
    low = min(min(t) for t in traces)
    high = max(max(t) for t in traces)

    def x(k):
        return MARGIN + k * (WIDTH - 2 * MARGIN) / (2 * POINTS_PER_BIT)

    def y(v):
        return HEIGHT - MARGIN - (v - low) * (HEIGHT - 2 * MARGIN) / (high - low)

    print(f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
          f'font-family="sans-serif" font-size="11">')
    print(f'<!-- written by doc/eye_svg.py from {sys.argv[1].split("/")[-1]} -->')
    print(f'<rect x="{MARGIN}" y="{MARGIN}" width="{WIDTH - 2 * MARGIN}" '
          f'height="{HEIGHT - 2 * MARGIN}" fill="none" stroke="#888"/>')
    print(f'<line x1="{x(POINTS_PER_BIT):.1f}" y1="{MARGIN}" x2="{x(POINTS_PER_BIT):.1f}" '
          f'y2="{HEIGHT - MARGIN}" stroke="#c33" stroke-dasharray="4 3"/>')
    for trace in traces:
        points = " ".join(f"{x(k):.0f},{y(v):.0f}" for k, v in enumerate(trace))
        print(f'<polyline points="{points}" fill="none" stroke="#236" stroke-opacity="0.35"/>')
    print(f'<text x="{MARGIN}" y="{MARGIN - 12}">{title}</text>')
    print(f'<text x="{MARGIN}" y="{HEIGHT - 12}">two bits of {1e9 * period:.2f} ns, '
          f'sampling phase dashed</text>')
    print(f'<text x="4" y="{MARGIN + 4}">{high:.0f} uA</text>')
    print(f'<text x="4" y="{HEIGHT - MARGIN}">{low:.0f} uA</text>')
    print('</svg>')


if __name__ == "__main__":
    main()
