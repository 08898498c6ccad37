#!/usr/bin/env python3
"""SFDR of the DAC's differential output, from the waveform that the sfdr deck writes.

The deck writes the differential output V(outp) - V(outn) with ngspice's own time steps
(`wrdata sfdr.dat`). The record is exactly CYCLES sample periods from T0. Each sample
period is cut into PER_CYCLE equal intervals and the waveform is AVERAGED over each
interval (the exact integral of the piecewise-linear waveform, divided by the interval),
not point-sampled: a switching error is a short pulse whose in-band effect is its area, and
point samples would weigh that area by where the edge happens to fall between samples
(a second review of the plan, case 1). The averaging is a sinc of the interval, which costs
0.002 dB at fs/2.

The FFT of the CYCLES * PER_CYCLE averages is coherent (the tone has TONE cycles in CYCLES
samples), so no window is used. SFDR is the fundamental's bin over the largest other bin in
(0, fs/2], fs the sample rate.

Prints `sfdr_dbc = X` and the bin of the largest spur, `spur_bin = K` (in units of fs/CYCLES).
With --png FILE it also draws the spectrum.
"""
import argparse
import math
import os
import sys

import numpy as np


def read_wrdata(path):
    """Time and the first vector of an ngspice wrdata file (columns: time value [time value ...])."""
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            try:
                rows.append((float(words[0]), float(words[1])))
            except (ValueError, IndexError):
                raise SystemExit(f"spectrum.py: unreadable line in {path}: {line.strip()!r}")
    if len(rows) < 2:
        raise SystemExit(f"spectrum.py: {path} holds no waveform")
    data = np.array(rows)
    order = np.argsort(data[:, 0], kind="stable")
    return data[order, 0], data[order, 1]


def interval_means(t, v, edges):
    """Mean of the piecewise-linear waveform (t, v) over each [edges[i], edges[i+1]]."""
    if edges[0] < t[0] - 1e-15 or edges[-1] > t[-1] + 1e-15:
        raise SystemExit(f"spectrum.py: the record {edges[0]:.4g} s to {edges[-1]:.4g} s is not inside the run "
                         f"({t[0]:.4g} s to {t[-1]:.4g} s)")
    keep = np.concatenate(([True], np.diff(t) > 0))  # ngspice repeats a time point at breakpoints
    t, v = t[keep], v[keep]
    # Cumulative integral at every time point, then at the edges by linear interpolation of v.
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    ve = np.interp(edges, t, v)
    k = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, len(t) - 2)
    area_e = area[k] + 0.5 * (v[k] + ve) * (edges - t[k])
    return np.diff(area_e) / np.diff(edges)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sfdr.dat"))
    parser.add_argument("--t0", type=float, required=True, help="start of the record, s")
    parser.add_argument("--period", type=float, default=4e-9, help="sample period, s")
    parser.add_argument("--cycles", type=int, default=128)
    parser.add_argument("--per-cycle", type=int, default=32)
    parser.add_argument("--tone", type=int, default=31, help="tone cycles in the record")
    parser.add_argument("--png", help="draw the spectrum into this file")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    t, v = read_wrdata(args.data)
    n = args.cycles * args.per_cycle
    edges = args.t0 + np.arange(n + 1) * (args.period / args.per_cycle)
    x = interval_means(t, v, edges)
    spectrum = np.abs(np.fft.rfft(x)) / n
    band = spectrum[1:args.cycles // 2 + 1]  # bins 1 .. fs/2, in units of fs/cycles
    fundamental = band[args.tone - 1]
    others = np.delete(band, args.tone - 1)
    spur = int(np.argmax(others))
    spur_bin = spur + 1 if spur + 1 < args.tone else spur + 2
    if fundamental <= 0 or others[spur] <= 0:
        raise SystemExit("spectrum.py: the spectrum is empty or flat; no SFDR can be read")
    sfdr = 20 * math.log10(fundamental / others[spur])
    print(f"sfdr_dbc = {sfdr:.3f}")
    print(f"spur_bin = {spur_bin}")
    print(f"fund_mv = {2e3 * fundamental:.3f}")

    if args.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fs = 1 / args.period
        freq = np.arange(1, len(band) + 1) * fs / args.cycles / 1e6
        db = 20 * np.log10(np.maximum(band, 1e-12) / fundamental)
        fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
        ax.vlines(freq, -120, db, lw=1.2)
        ax.set_ylim(-100, 5)
        ax.set_xlim(0, fs / 2 / 1e6)
        ax.set_xlabel("frequency (MHz)")
        ax.set_ylabel("dBc")
        ax.axhline(-48, color="r", lw=0.8, ls="--", label="limit -48 dBc")
        ax.set_title(args.title or f"SFDR {sfdr:.1f} dBc")
        ax.legend(loc="upper right", fontsize=8)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
