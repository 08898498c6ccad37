#!/usr/bin/env python3
"""SFDR of the DAC's differential output, and the largest spur that the circuit adds to its test pattern.

The waveform is averaged over each 1/32 of a sample period (the exact integral of ngspice's piecewise-linear
waveform), not point-sampled: a switching error is a short pulse whose in-band effect is its area, and point
samples would weigh that area by where the edge happens to fall. The averaging costs 0.002 dB at fs/2.

The tone's 8-bit codes alone allow about 61 dBc, so sfdr_dbc hides what the circuit adds below that. The
added spur is read from the record less the ideal pattern: the codes that the bench plays (its case through
benches/lierz_ref.py) as a DRRZ waveform, data phase at the code's level on the line through codes 0 and 255
and zero phase at mid-scale, averaged over the same intervals, through the delay and gain that fit best.
"""
import argparse
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)


def read_wrdata(path):
    """Time and the first vector of an ngspice wrdata file (columns: time value [time value ...])."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise SystemExit(f"spectrum.py: {error}")
    with handle:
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


def sfdr(x, cycles, tone):
    """SFDR in dB and the bin of its spur: the fundamental over the largest other bin in (0, fs/2]."""
    spectrum = np.abs(np.fft.rfft(x)) / len(x)
    band = spectrum[1:cycles // 2 + 1]
    fundamental = band[tone - 1]
    others = np.delete(band, tone - 1)
    spur = int(np.argmax(others))
    spur_bin = spur + 1 if spur + 1 < tone else spur + 2
    if not fundamental > 0 or not others[spur] > 0:
        raise SystemExit("spectrum.py: the spectrum is empty or flat; no SFDR can be read")
    return 20 * math.log10(fundamental / others[spur]), spur_bin, fundamental


def record_codes(case, t0, first_edge, period, cycles, tone_codes, nrz=False):
    """Data-phase codes of the record's cycles, by the bench's convention: cycle n's clock pin edge is at
    first_edge + n periods, and the reference model gives the code shown after it. Every cycle of the
    record is in DRRZ, or with nrz in NRZ."""
    import lierz_ref

    first = (t0 - first_edge) / period
    if abs(first - round(first)) > 1e-3 or round(first) < 0:
        raise SystemExit(f"spectrum.py: t0 = {t0:.6g} s is not on a clock pin edge ({first_edge:.6g} s + n periods)")
    first = round(first)
    try:
        shown = lierz_ref.expect_case(case, first + cycles)[first:]
        tone = read_codes(tone_codes)
    except (OSError, ValueError) as error:
        raise SystemExit(f"spectrum.py: {error}")
    codes = np.array([c.data_code for c in shown])
    if any(c.reset or c.drrz == nrz for c in shown):
        raise SystemExit(f"spectrum.py: the record holds cycles in reset or in {'DRRZ' if nrz else 'NRZ'}")
    if len(tone) != cycles or not any(np.array_equal(codes, np.roll(tone, -k)) for k in range(cycles)):
        raise SystemExit(f"spectrum.py: the record's codes from {case} are not one whole period of {tone_codes}")
    return codes


def read_codes(path):
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("//", 1)[0].strip()
            if text:
                if not text.isdigit() or int(text) > 255:
                    raise ValueError(f"{path}:{number}: not a code: {text!r}")
                codes.append(int(text))
    return np.array(codes)


def drrz_means(levels, delay, period, per_cycle, hold=None):
    """Interval means of the ideal DRRZ waveform, periodic in the record: data phase m at levels[m] from
    m periods + delay for half a period (or for hold, a whole period in NRZ), zero phase at 0, averaged
    over each 1/per_cycle period."""
    cycles = len(levels)
    half = period / 2 if hold is None else hold
    before = np.concatenate(([0.0], np.cumsum(levels * half)))
    edges = np.arange(cycles * per_cycle + 1) * (period / per_cycle) - delay
    m = np.floor(edges / period).astype(int)
    into = edges - m * period
    wraps, index = np.divmod(m, cycles)
    area = wraps * before[-1] + before[index] + levels[index] * np.minimum(into, half)
    return np.diff(area) / (period / per_cycle)


def golden_min(cost, low, high, tol):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(c), cost(d)
    while b - a > tol:
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(d)
    return (a + b) / 2


def residual(x, codes, period, per_cycle, tone, hold=None):
    """The record's bins in (0, fs/2] less those of the ideal pattern (DRRZ, or held for hold in each
    period) through the delay and gain that fit best (volts per code), over the record's fundamental;
    the delay and the gain."""
    cycles = len(codes)
    band = slice(1, cycles // 2 + 1)
    record = np.fft.rfft(x)[band]
    levels = codes - 127.5

    def fit(delay):
        ideal = np.fft.rfft(drrz_means(levels, delay, period, per_cycle, hold))[band]
        gain = max(0.0, np.vdot(ideal, record).real / np.vdot(ideal, ideal).real)
        return gain, record - gain * ideal

    def cost(delay):
        return float(np.sum(np.abs(fit(delay)[1]) ** 2))

    # The fundamental's phase makes the cost unimodal within a quarter of the tone's period of the best delay.
    low, high = -period / 2, period / 2
    delay = golden_min(cost, low, high, 1e-18)
    if min(delay - low, high - delay) < 1e-12:
        raise SystemExit(f"spectrum.py: the best delay ({delay * 1e9:.3f} ns) lies at the end of its window: "
                         "the record is not where the bench's cycle convention puts its pattern")
    gain, rest = fit(delay)
    if not gain > 0:
        raise SystemExit("spectrum.py: the record does not follow its pattern (no positive gain fits)")
    return rest / abs(record[tone - 1]), delay, gain


def added_spur(x, codes, period, per_cycle, tone, hold=None):
    """Largest bin in (0, fs/2] but the tone's of the record less the fitted ideal pattern, in dB under the
    record's fundamental; its bin; the delay and the gain of the fit."""
    rest, delay, gain = residual(x, codes, period, per_cycle, tone, hold)
    spurs = np.abs(np.delete(rest, tone - 1))
    worst = int(np.argmax(spurs))
    worst_bin = worst + 1 if worst + 1 < tone else worst + 2
    return 20 * math.log10(max(spurs[worst], 1e-300)), worst_bin, delay, gain


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sfdr.dat"))
    parser.add_argument("--t0", type=float, required=True, help="start of the record, s, on a clock pin edge")
    parser.add_argument("--period", type=float, default=4e-9, help="sample period, s")
    parser.add_argument("--cycles", type=int, default=128)
    parser.add_argument("--per-cycle", type=int, default=32)
    parser.add_argument("--tone", type=int, default=31, help="tone cycles in the record")
    parser.add_argument("--case", default=os.path.join(ROOT, "tests/cases/sfdr.txt"), help="the case the bench plays")
    parser.add_argument("--tone-codes", default=os.path.join(ROOT, "tests/cases/sine_31of128.txt"))
    parser.add_argument("--first-edge", type=float, default=2.0037e-9, help="clock pin's first rising edge, s")
    parser.add_argument("--nrz", action="store_true", help="the record is in NRZ: its ideal pattern holds each code")
    parser.add_argument("--png", help="draw the spectrum into this file")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    t, v = read_wrdata(args.data)
    n = args.cycles * args.per_cycle
    edges = args.t0 + np.arange(n + 1) * (args.period / args.per_cycle)
    x = interval_means(t, v, edges)
    ratio, spur_bin, fundamental = sfdr(x, args.cycles, args.tone)
    print(f"sfdr_dbc = {ratio:.3f}")
    print(f"spur_bin = {spur_bin}")
    print(f"fund_mv = {2e3 * fundamental:.3f}")

    codes = record_codes(args.case, args.t0, args.first_edge, args.period, args.cycles, args.tone_codes, args.nrz)
    added, added_bin, delay, gain = added_spur(x, codes, args.period, args.per_cycle, args.tone,
                                               args.period if args.nrz else None)
    print(f"added_spur_dbc = {added:.3f}")
    print(f"added_spur_bin = {added_bin}")
    print(f"pattern_delay_ns = {delay * 1e9:.4f}")
    print(f"pattern_lsb_mv = {gain * 1e3:.5f}")

    if args.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        band = np.abs(np.fft.rfft(x))[1:args.cycles // 2 + 1] / n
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
        ax.set_title(args.title or f"SFDR {ratio:.1f} dBc")
        ax.legend(loc="upper right", fontsize=8)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
