#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lierz_ref  # noqa: E402
import spectrum  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "spectrum.py")
CASE = os.path.join(ROOT, "tests", "cases", "sfdr.txt")
TONE_CODES = os.path.join(ROOT, "tests", "cases", "sine_31of128.txt")
PERIOD = 4e-9
FIRST_EDGE = 2.0037e-9
T0 = 66.0037e-9
CYCLES, PER_CYCLE, TONE = 128, 32, 31
LSB = 1.953e-3
# the floor of an exact record: its 1 fs edges and the fit's rounding stay far below this
FLOOR_DBC = -120.0
TOLERANCE_DB = 0.01

failures = []


def check(name, passed, detail=""):
    print(f"{'pass' if passed else 'FAIL'}  {name}" + (f"  ({detail})" if detail else ""))
    if not passed:
        failures.append(name)


def drrz_record(delay=0.43e-9, lsb=LSB, offset=0.3e-3, end=580e-9, edge=1e-15):
    """The bench's DRRZ output as a piecewise-linear waveform: data phase n at (code - 127) LSB from the
    clock pin's edge n plus the delay, the zero phase at 0 (code 127)."""
    shown = lierz_ref.expect_case(CASE, int(end / PERIOD) + 2)
    times, levels = [0.0], [offset]
    for cycle in shown:
        start = FIRST_EDGE + cycle.n * PERIOD + delay
        # data phase 0 is unknown before the logic's first edge: the output sits at mid-scale
        code = 127 if cycle.data_code is None else cycle.data_code
        for at, level in ((start, (code - 127) * lsb), (start + PERIOD / 2, 0.0)):
            if 0 < at - edge / 2 and at + edge / 2 < end:
                times += [at - edge / 2, at + edge / 2]
                levels += [levels[-1], level + offset]
    times.append(end)
    levels.append(levels[-1])
    return np.array(times), np.array(levels)


def means(t, v):
    edges = T0 + np.arange(CYCLES * PER_CYCLE + 1) * (PERIOD / PER_CYCLE)
    return spectrum.interval_means(t, v, edges)


def codes():
    return spectrum.record_codes(CASE, T0, FIRST_EDGE, PERIOD, CYCLES, TONE_CODES)


def added(x):
    return spectrum.added_spur(x, codes(), PERIOD, PER_CYCLE, TONE)


def with_tones(x, tones):
    """x plus sines of (bin, dBc under x's fundamental); bins in units of fs / CYCLES."""
    fundamental = abs(np.fft.rfft(x)[TONE]) * 2 / len(x)
    k = np.arange(len(x))
    out = x.copy()
    for spur_bin, dbc in tones:
        amplitude = fundamental * 10 ** (dbc / 20)
        out += amplitude * np.sin(2 * np.pi * spur_bin * k / len(x) + 0.7 + spur_bin)
    return out


def run_script(path, *extra):
    result = subprocess.run([sys.executable, SCRIPT, path, "--t0", repr(T0), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr.strip()


def write_record(folder, name, t, v):
    path = os.path.join(folder, name)
    np.savetxt(path, np.column_stack((t, v)), fmt="%.17e")
    return path


# pattern alone
t, v = drrz_record()
x = means(t, v)
ratio, spur_bin, _ = spectrum.sfdr(x, CYCLES, TONE)
check("the pattern alone gives its own 61.1 dBc at bin 1", abs(ratio - 61.109) < 0.002 and spur_bin == 1,
      f"{ratio:.4f} dBc at bin {spur_bin}")
dbc, where, delay, gain = added(x)
check("the pattern alone adds nothing above the floor", dbc < FLOOR_DBC, f"{dbc:.1f} dBc at bin {where}")
check("the fit finds the delay and the LSB", abs(delay - 0.43e-9) < 1e-15 and abs(gain / LSB - 1) < 1e-9,
      f"{delay * 1e9:.6f} ns, {gain * 1e3:.6f} mV")

# delay and gain error alone
for delay_ns, scale in ((0.61, 0.93), (-0.35, 1.08), (1.7, 1.0)):
    t, v = drrz_record(delay=delay_ns * 1e-9, lsb=LSB * scale)
    dbc, where, delay, gain = added(means(t, v))
    check(f"delay {delay_ns} ns and gain {scale} alone add nothing above the floor",
          dbc < FLOOR_DBC and abs(delay * 1e9 - delay_ns) < 1e-6 and abs(gain / (LSB * scale) - 1) < 1e-9,
          f"{dbc:.1f} dBc, {delay * 1e9:.6f} ns, {gain / LSB:.6f}")

# one known spur, at the pattern's own spur bin, beside the tone and at fs/2
for spur_bin, level in ((1, -73.0), (17, -70.0), (30, -80.0), (32, -65.0), (64, -90.0)):
    dbc, where, _, _ = added(with_tones(x, [(spur_bin, level)]))
    check(f"a spur of {level} dBc at bin {spur_bin} reads so", abs(dbc - level) < TOLERANCE_DB and where == spur_bin,
          f"{dbc:.4f} dBc at bin {where}")

# a factor of 2 and a wrong bin are caught
dbc_one, _, _, _ = added(with_tones(x, [(9, -75.0)]))
dbc_two, _, _, _ = added(with_tones(x, [(9, -75.0 + 20 * math.log10(2))]))
check("twice the spur reads 6.02 dB higher", abs(dbc_two - dbc_one - 6.0206) < TOLERANCE_DB,
      f"{dbc_one:.4f} and {dbc_two:.4f} dBc")
_, where_9, _, _ = added(with_tones(x, [(9, -75.0)]))
_, where_10, _, _ = added(with_tones(x, [(10, -75.0)]))
check("a spur one bin over reads at its own bin", (where_9, where_10) == (9, 10), f"bins {where_9} and {where_10}")

# the largest of two, in both orders
for first, second in ((-72.0, -78.0), (-78.0, -72.0)):
    dbc, where, _, _ = added(with_tones(x, [(9, first), (45, second)]))
    want = 9 if first > second else 45
    check(f"spurs of {first} dBc at bin 9 and {second} dBc at bin 45: the larger wins",
          where == want and abs(dbc - max(first, second)) < TOLERANCE_DB, f"{dbc:.4f} dBc at bin {where}")

# a record that does not follow its pattern where the bench puts it
for name, t, v in (("one cycle late", *drrz_record(delay=4.43e-9)),
                   ("data and zero phases swapped", *drrz_record(delay=2.43e-9)),
                   ("inverted", drrz_record()[0], -drrz_record()[1])):
    try:
        added(means(t, v))
        check(f"a record {name} fails", False, "no error")
    except SystemExit as error:
        check(f"a record {name} fails", True, str(error)[:70])

# the script end to end, and a missing or garbled record
with tempfile.TemporaryDirectory() as folder:
    t, v = drrz_record()
    good = write_record(folder, "sfdr.dat", t, v)
    code, figures, _ = run_script(good)
    check("the script prints sfdr_dbc and added_spur_dbc", code == 0
          and abs(figures.get("sfdr_dbc", 0) - 61.109) < 0.002 and figures.get("added_spur_dbc", 0) < FLOOR_DBC,
          f"exit {code}, {figures}")

    garbled = os.path.join(folder, "garbled.dat")
    with open(good) as source, open(garbled, "w") as target:
        lines = source.readlines()
        lines[len(lines) // 2] = "1.2e-07\n"
        target.writelines(lines)
    not_a_number = os.path.join(folder, "nan.dat")
    with open(good) as source, open(not_a_number, "w") as target:
        lines = source.readlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].split()[0] + " nan\n"
        target.writelines(lines)
    short = write_record(folder, "short.dat", t[t < 400e-9], v[t < 400e-9])
    empty = os.path.join(folder, "empty.dat")
    open(empty, "w").close()
    words = os.path.join(folder, "words.dat")
    with open(words, "w") as target:
        target.write("Error: no such vector outp\n")
    bad_codes = os.path.join(folder, "codes.txt")
    with open(TONE_CODES) as source, open(bad_codes, "w") as target:
        lines = source.readlines()
        lines[20] = str(int(lines[20]) ^ 1) + "\n"
        target.writelines(lines)
    flat = write_record(folder, "flat.dat", np.array([0.0, 580e-9]), np.array([0.0, 0.0]))
    for name, path, extra in (("a missing record", os.path.join(folder, "none.dat"), ()),
                              ("a record with a cut line", garbled, ()),
                              ("a record with a value that is not a number", not_a_number, ()),
                              ("a record of words", words, ()),
                              ("an empty record", empty, ()),
                              ("a record that ends early", short, ()),
                              ("a flat record", flat, ()),
                              ("a record start off the clock edges", good, ("--first-edge", "2.5e-9")),
                              ("tone codes that the case does not play", good, ("--tone-codes", bad_codes)),
                              ("a missing case", good, ("--case", os.path.join(folder, "none.txt")))):
        code, figures, message = run_script(path, *extra)
        check(f"{name} fails", code != 0 and "added_spur_dbc" not in figures, message.splitlines()[-1][:80]
              if message else f"exit {code}")

print(f"{len(failures)} failed" if failures else "all passed")
sys.exit(1 if failures else 0)
