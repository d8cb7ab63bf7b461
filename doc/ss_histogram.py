#!/usr/bin/env python3
# ============================================================================
# ss_histogram.py        Histograms of the ac bench's samples at ss
# ============================================================================
"""Usage: ss_histogram.py SPEC_DIR > HISTOGRAM.svg

SPEC_DIR is build/signoff/preamp/spec of a sign-off run. The figures are read
from the command log of every ss_sample_N run of the ac bench."""

import glob
import os
import re
import statistics
import sys

FIGURES = [("bw_mhz", "bandwidth (MHz)", 100.0), ("gain_db", "gain at 1 MHz (dB)", None),
           ("peaking_db", "peaking (dB)", None)]
BINS = 12
WIDTH, PANEL, MARGIN = 520, 150, 36


def samples(spec):
    runs = sorted(glob.glob(os.path.join(spec, "ac", "ss_sample_*", "command.log")))
    if not runs:
        sys.exit(f"ss_histogram: no ac runs at ss under {spec}")
    table = {name: [] for name, _, _ in FIGURES}
    for path in runs:
        text = open(path).read()
        for name in table:
            found = re.search(rf"^{name} = (\S+)$", text, re.M)
            if not found:
                sys.exit(f"ss_histogram: no {name} in {path}")
            table[name].append(float(found[1]))
    return len(runs), table


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    count, table = samples(sys.argv[1])
    height = len(FIGURES) * (PANEL + MARGIN) + MARGIN
    print(f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" '
          f'font-family="sans-serif" font-size="11">')
    print(f'<!-- written by doc/ss_histogram.py from {count} samples of the ac bench at ss -->')
    for k, (name, label, limit) in enumerate(FIGURES):
        values = table[name]
        low, high = min(values), max(values)
        if limit is not None:
            low = min(low, limit)
        span = (high - low) or 1.0
        counts = [0] * BINS
        for value in values:
            counts[min(BINS - 1, int((value - low) / span * BINS))] += 1
        top = MARGIN + k * (PANEL + MARGIN)
        base = top + PANEL
        tallest = max(counts)
        step = (WIDTH - 2 * MARGIN) / BINS
        for b, n in enumerate(counts):
            bar = n / tallest * (PANEL - 16)
            print(f'<rect x="{MARGIN + b * step:.1f}" y="{base - bar:.1f}" width="{step - 2:.1f}" '
                  f'height="{bar:.1f}" fill="#468"/>')
        if limit is not None:
            x = MARGIN + (limit - low) / span * (WIDTH - 2 * MARGIN)
            print(f'<line x1="{x:.1f}" y1="{top}" x2="{x:.1f}" y2="{base}" stroke="#c33"/>')
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        print(f'<text x="{MARGIN}" y="{top - 6}">{label}: least {min(values):.3f}, '
              f'mean {mean:.3f}, sigma {sigma:.3f}, {count} samples</text>')
        print(f'<text x="{MARGIN}" y="{base + 12}">{low:.2f}</text>')
        print(f'<text x="{WIDTH - MARGIN - 30}" y="{base + 12}">{high:.2f}</text>')
    print('</svg>')


if __name__ == "__main__":
    main()
