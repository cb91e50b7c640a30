"""Time to draw the README's pair into a fresh layout. A benchmark to run, not a timed test."""

import statistics
import time

from fiemo.pair import Pair

REPEATS = 20
BUDGET_S = 1.0


def draw_once():
    start = time.perf_counter()
    Pair(dev="nfet_01v8_lvt", w=1, l=4, nf=4, pattern="ABBA", dummies=1, ring="ptap").layout()
    return time.perf_counter() - start


def main():
    draw_once()
    times = sorted(draw_once() for _ in range(REPEATS))
    median = statistics.median(times)
    print(f"pair nfet_01v8_lvt w=1 l=4 nf=4 ABBA, ptap ring: median {1e3 * median:.1f} ms, "
          f"slowest {1e3 * times[-1]:.1f} ms over {REPEATS} drawings (budget {BUDGET_S:g} s)")
    return 0 if median < BUDGET_S else 1


if __name__ == "__main__":
    raise SystemExit(main())
