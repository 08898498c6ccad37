#!/usr/bin/env python3
"""Post of the settling bench (benches/settling.sp): settling time, switch source excursion, the charge
a cell fails to deliver through a hand-over, and the bias lines' movement.

Reads settling.dat: the differential output, vbp, vbc, the switch source nodes of MSB cells 0, 15 and 30,
and those cells' currents (the o1 and o2 wire currents together). The steps and held levels come from
the reference model on the bench's case (benches/lierz_ref.py), so that a change of the case moves them.

t_settle_ns: for each step, the last exit from +-0.5 LSB of the new code's held level, searched from the
clock pin's 50% rising crossing of the step's cycle to the next falling crossing, measured from that
rising crossing; 2.0 if the output is still outside the band at the falling crossing; worst of both.
LSB: the held step divided by 248.

vs_excursion_mv: largest departure of a switch source node from its level just before the step (the mean
over the 0.3 ns before the step's clock edge), within one period after each step.

cell_charge_fc: the charge that a cell fails to deliver through the hand-over, the integral over one
period from the step's clock edge of its level before the step less its o1 plus o2 current, largest
magnitude over cells and steps. The o wires also carry the switch pair's channel and overlap charge;
one gate falls as the other rises, so that charge cancels in the sum to within the pair's asymmetry,
and what is left is the current the source and cascode did not deliver.

vbias_step_mv: largest departure of vbp or vbc from its level before the step (mean over the 0.3 ns
before the step's clock edge), from the step's clock edge to the end of its hold.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lierz_ref  # noqa: E402
import wave  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "cases", "settling.txt")
CELLS = (0, 15, 30)
BIAS = ("vbp", "vbc")


def integral(t, v, t0, t1):
    return wave.mean(t, v, t0, t1) * (t1 - t0)


def main():
    columns = ["v", *BIAS] + [f"vs{j}" for j in CELLS] + [f"i{j}" for j in CELLS]
    t, w = wave.read("settling.dat", columns)
    cycles = lierz_ref.expect_case(CASE)
    code = {c.n: c.data_code for c in cycles}
    steps = [n for n in range(1, len(cycles)) if code[n] != code[n - 1] and not cycles[n].reset]
    steps = [n for n in steps if {code[n - 1], code[n]} == {0, 248}]
    if len(steps) != 2:
        wave.fail(f"the case should step 0 -> 248 -> 0 once each; steps found at cycles {steps}")
    worst, excursion, charge, bias = 0.0, 0.0, 0.0, 0.0
    for n in steps:
        last = n
        while last + 1 in code and code[last + 1] == code[n]:
            last += 1
        if last - n + 1 < 25:
            wave.fail(f"the hold from cycle {n} lasts {last - n + 1} cycles; the bench wants 25")
        held_new = wave.data_level(t, w["v"], last)
        held_old = wave.data_level(t, w["v"], n - 1)
        lsb = abs(held_new - held_old) / 248
        t0, t1 = wave.rise(n), wave.fall(n)
        inside = (t >= t0) & (t <= t1)
        tt, vv = t[inside], w["v"][inside]
        out = np.abs(vv - held_new) > 0.5 * lsb
        if out[-1]:
            settle = 2.0
        elif not out.any():
            settle = 0.0
        else:
            k = np.nonzero(out)[0][-1]  # the last sample outside; the exit lies between k and k + 1
            level = held_new + np.sign(vv[k] - held_new) * 0.5 * lsb
            settle = 1e9 * (tt[k] + (level - vv[k]) * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k]) - t0)
        print(f"step at cycle {n}: {code[n - 1]} to {code[n]}, held {1e3 * held_old:.3f} mV to "
              f"{1e3 * held_new:.3f} mV, LSB {1e3 * lsb:.4f} mV, settles in {settle:.3f} ns")
        worst = max(worst, settle)

        before = (t0 - wave.LEVEL_WINDOW, t0)
        period = (t >= t0) & (t <= t0 + wave.T)
        for j in CELLS:
            vs0 = wave.mean(t, w[f"vs{j}"], *before)
            i0 = wave.mean(t, w[f"i{j}"], *before)
            if not i0 > 0:
                wave.fail(f"cell {j} carries {i0:.4g} A before the step at cycle {n}")
            lost = i0 * wave.T - integral(t, w[f"i{j}"], t0, t0 + wave.T)
            print(f"  cell {j}: current {1e6 * i0:.1f} uA, switch source moves "
                  f"{1e3 * np.max(np.abs(w[f'vs{j}'][period] - vs0)):.1f} mV, charge lost {1e15 * lost:.2f} fC")
            excursion = max(excursion, 1e3 * float(np.max(np.abs(w[f"vs{j}"][period] - vs0))))
            charge = max(charge, 1e15 * abs(lost))
        hold = (t >= t0) & (t <= wave.rise(last + 1))
        for name in BIAS:
            v0 = wave.mean(t, w[name], *before)
            moved = 1e3 * float(np.max(np.abs(w[name][hold] - v0)))
            print(f"  {name}: {v0:.4f} V before the step, moves {moved:.4f} mV")
            bias = max(bias, moved)
    print(f"t_settle_ns = {worst:.4f}")
    print(f"vs_excursion_mv = {excursion:.2f}")
    print(f"cell_charge_fc = {charge:.3f}")
    print(f"vbias_step_mv = {bias:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
