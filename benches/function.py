#!/usr/bin/env python3
"""Post of the function bench: largest error of any settled half period against the ideal line.

Reads function.dat (benches/function.sp): the differential outputs of the DAC run at the early (e) and at
the late (l) end of the interface window, and for cells 0, 15 and 33 of each DAC the latch's ck, b and r.
Expected codes come sample by sample from the logic's reference model (benches/lierz_ref.py) on the same
case, mode change included: a data phase at its code; a zero phase at code 127 in DRRZ and at the
sample's own code in NRZ. Each half period's level is the mean over its last 0.3 ns. The ideal line runs
through the mean levels of the data phases at codes 0 and 255 of the same run; errors are in LSB of that
line. Every half period from the first after reset to the end of the case is judged, in both runs.

Prints max_error_lsb (worst of both runs), the two runs' own worst, and the interface window that the
logic's outputs actually met at the latch inputs (b after its latch's falling ck, r after its rising ck):
win_early_min_ps, win_early_max_ps, win_late_min_ps, win_late_max_ps.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lierz_ref  # noqa: E402
import wave  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "cases", "function.txt")
CELLS = (0, 15, 33)
RUNS = ("e", "l")


def judge(t, v, cycles):
    levels = []  # (n, phase, expected code, level)
    for c in cycles:
        levels.append((c.n, "data", c.data_code, wave.data_level(t, v, c.n)))
        levels.append((c.n, "zero", c.zero_code, wave.zero_level(t, v, c.n)))
    at = {code: [lv for (_, ph, cd, lv) in levels if ph == "data" and cd == code] for code in (0, 255)}
    if not at[0] or not at[255]:
        wave.fail("the case has no data phase at code 0 or at code 255: no line to judge against")
    v0, v255 = np.mean(at[0]), np.mean(at[255])
    lsb = (v255 - v0) / 255
    if lsb <= 0:
        wave.fail(f"code 255 ({v255:.4g} V) is not above code 0 ({v0:.4g} V): the DAC does not work")
    errors = [(abs(lv - (v0 + code * lsb)) / lsb, n, ph, code, lv) for (n, ph, code, lv) in levels]
    return max(errors), lsb


def window(t, ck, sig, launch_rising):
    """Delays from each change of sig to the latest earlier ck edge of the launching direction."""
    mid = 0.5 * (np.max(ck) + np.min(ck))
    edges = wave.crossings(t, ck, mid, rising=launch_rising)
    changes = wave.crossings(t, sig, mid)
    out = []
    for tc in changes:
        before = edges[edges < tc]
        if len(before):
            out.append(tc - before[-1])
    return out


def main():
    columns = [f"v{r}" for r in RUNS]
    for r in RUNS:
        columns += [f"{kind}{r}{j}" for j in CELLS for kind in ("ck", "b", "r")]
    t, w = wave.read("function.dat", columns)
    expected = lierz_ref.expect_case(CASE)
    first = next(c.n for c in expected if not c.reset)
    last = int((t[-1] - wave.T_FIRST) // wave.T) - 1
    cycles = [c for c in expected if first <= c.n <= last]
    if len(cycles) < 40:
        wave.fail(f"only {len(cycles)} cycles after reset lie in the run; the case wants 40 or more")
    worst = {}
    for r in RUNS:
        (err, n, ph, code, level), lsb = judge(t, w[f"v{r}"], cycles)
        worst[r] = err
        print(f"run {r}: worst {err:.3f} LSB at cycle {n} {ph} phase, code {code}, level {1e3 * level:.3f} mV; "
              f"LSB {1e3 * lsb:.4f} mV; {2 * len(cycles)} half periods judged")
    print(f"max_error_lsb = {max(worst.values()):.4f}")
    print(f"error_early_lsb = {worst['e']:.4f}")
    print(f"error_late_lsb = {worst['l']:.4f}")
    for r, name in (("e", "early"), ("l", "late")):
        delays = []
        for j in CELLS:
            delays += window(t, w[f"ck{r}{j}"], w[f"b{r}{j}"], launch_rising=False)
            delays += window(t, w[f"ck{r}{j}"], w[f"r{r}{j}"], launch_rising=True)
        if not delays:
            wave.fail(f"no change of b or r was seen in the {name} run")
        print(f"win_{name}_min_ps = {1e12 * min(delays):.1f}")
        print(f"win_{name}_max_ps = {1e12 * max(delays):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
