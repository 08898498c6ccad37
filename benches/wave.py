"""Waveform helpers shared by the Lierz benches' post scripts.

The decks write their waveforms with ngspice's `wrdata` and `set wr_singlescale`: one column of time,
then one column a vector, at ngspice's own time steps. Levels are means of the piecewise-linear
waveform over a window (its exact integral over the window, divided by the window), never point
samples.

Bench timing, common to every deck with the co-simulated logic: the clock pin's source rises first at
T_FIRST with 100 ps edges, period T; cycle n's rising edge crosses 50% at T_FIRST + n T + 50 ps. Data
phase n is the clock-high half after rising edge n, zero phase n the low half after it (the
co-simulation's convention, benches/logic.inc). A half period's level is the mean over its last
0.3 ns, ending at the clock pin's next 50% crossing.
"""
import os
import sys

import numpy as np

T_FIRST = 2.0037e-9
T = 4e-9
EDGE = 100e-12
LEVEL_WINDOW = 0.3e-9


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def fail(message):
    """A figure that can't be read is a failure, never a zero or a skip."""
    print(f"{os.path.basename(sys.argv[0])}: {message}", file=sys.stderr)
    sys.exit(1)


def read(name, columns):
    """Time and the named columns of a wrdata file in the run folder (`columns` names them in order)."""
    path = os.path.join(run_dir(), name)
    if not os.path.isfile(path):
        fail(f"{path} is missing: the deck did not write its waveform")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(columns) + 1:
        fail(f"{path}: want time and {len(columns)} columns, found {data.shape[1]} columns, {data.shape[0]} rows")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))  # ngspice repeats a time at breakpoints
    data = data[keep]
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(columns)}


def mean(t, v, t0, t1):
    """Mean of the piecewise-linear (t, v) over [t0, t1]."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        fail(f"window {t0:.4g} s to {t1:.4g} s lies outside the run ({t[0]:.4g} s to {t[-1]:.4g} s)")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.interp(tt, t, v)
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def rise(n):
    """The clock pin's 50% rising crossing of cycle n."""
    return T_FIRST + n * T + EDGE / 2


def fall(n):
    """The clock pin's 50% falling crossing after rising edge n."""
    return rise(n) + T / 2


def data_level(t, v, n):
    return mean(t, v, fall(n) - LEVEL_WINDOW, fall(n))


def zero_level(t, v, n):
    return mean(t, v, rise(n + 1) - LEVEL_WINDOW, rise(n + 1))


def crossings(t, v, level, rising=None):
    """Times at which v crosses level (linear interpolation); rising True/False picks a direction."""
    s = v - level
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) | (s[:-1] >= 0) & (s[1:] < 0))[0]
    if rising is not None:
        k = k[(s[k + 1] >= 0) == rising]
    return t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k])
