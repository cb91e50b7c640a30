"""Time to draw each README primitive into a fresh layout. A benchmark to run, not a timed test."""

import statistics
import time

from fiemo.caparray import CapArray
from fiemo.mirror import Mirror
from fiemo.pair import Pair

REPEATS = 20
BUDGET_S = 1.0

README = {
    "pair nfet_01v8_lvt w=1 l=4 nf=4 ABBA, ptap ring":
        lambda: Pair(dev="nfet_01v8_lvt", w=1, l=4, nf=4, pattern="ABBA", dummies=1, ring="ptap"),
    "mirror pfet_01v8_lvt l=2 1:1:4 centroid, nwell ring":
        lambda: Mirror(dev="pfet_01v8_lvt", l=2, ratio="1:1:4", pattern="centroid", ring="nwell"),
    "caparray cap_mim_m3_1 8 units split 1:1, met2 shield":
        lambda: CapArray(dev="cap_mim_m3_1", units=8, split="1:1", shield="met2"),
}


def draw_once(make):
    start = time.perf_counter()
    make().layout()
    return time.perf_counter() - start


def main():
    slow = 0
    for name, make in README.items():
        draw_once(make)
        times = sorted(draw_once(make) for _ in range(REPEATS))
        median = statistics.median(times)
        slow += median >= BUDGET_S
        print(f"{name}: median {1e3 * median:.1f} ms, slowest {1e3 * times[-1]:.1f} ms over {REPEATS} drawings "
              f"(budget {BUDGET_S:g} s)")
    return 1 if slow else 0


if __name__ == "__main__":
    raise SystemExit(main())
