#!/usr/bin/env python3
import math
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lierz_ref  # noqa: E402
import model  # noqa: E402
import numpy as np  # noqa: E402
import spectrum  # noqa: E402
import switching  # noqa: E402

BUILD = ROOT / "build/model_test"
UNIT = 39e-6
R_L = 25.0


def nominal():
    return [8 * UNIT] * 31 + [UNIT, 2 * UNIT, 4 * UNIT, UNIT]


def with_errors(errors):
    """Nominal currents with some MSB cells off by a share of their own 8I."""
    currents = nominal()
    for cell, share in errors.items():
        currents[cell] *= 1 + share
    return currents


def run_script(name, text):
    """The bench as signoff would see it, from a current file; returns (exit code, figures)."""
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "currents.txt"
    path.unlink(missing_ok=True)
    if text is not None:
        path.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "benches/model.py"), "--currents", str(path), "--dir", str(folder)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def currents_text(currents):
    return "".join(f"{j} {current!r}\n" for j, current in enumerate(currents))


class Linearity(unittest.TestCase):
    def figures(self, name, currents):
        code, figures = run_script(name, currents_text(currents))
        self.assertEqual(code, 0)
        return figures

    def test_equal_currents(self):
        figures = self.figures("equal", nominal())
        self.assertLess(figures["inl_lsb"], 1e-9)
        self.assertLess(figures["dnl_lsb"], 1e-9)
        self.assertLess(figures["unit_sigma_pct"], 1e-9)
        self.assertAlmostEqual(figures["unit_current_ua"], 39.0, delta=1e-6)

    def test_first_msb_cell_high(self):
        # Cell 0 carries 8.08 I and is on from code 8. In units of 2 I R_L the level of code D is
        # D + 1 + 0.08 [D >= 8] - 256.08 / 2, so the endpoint line has an LSB of 255.08 / 255 and
        # INL(D) = (0.08 [D >= 8] - 0.08 D / 255) / LSB. Worst at code 8: 0.08 * 247 / 255.08.
        # DNL(8) = 1.08 / LSB - 1; every other step is 1 / LSB - 1.
        figures = self.figures("msb0_high", with_errors({0: 0.01}))
        self.assertAlmostEqual(figures["inl_lsb"], 0.08 * 247 / 255.08, delta=2e-6)
        self.assertAlmostEqual(figures["dnl_lsb"], 1.08 * 255 / 255.08 - 1, delta=2e-6)
        self.assertAlmostEqual(figures["inl_lsb"], 0.077466, delta=2e-6)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.079661, delta=2e-6)

    def test_last_msb_cell_low(self):
        # Cell 30 carries 7.92 I and is on from code 248. LSB = 254.92 / 255,
        # INL(D) = (-0.08 [D >= 248] + 0.08 D / 255) / LSB: worst at code 247, 0.08 * 247 / 254.92.
        # DNL(248) = 0.92 / LSB - 1, negative.
        figures = self.figures("msb30_low", with_errors({30: -0.01}))
        self.assertAlmostEqual(figures["inl_lsb"], 0.08 * 247 / 254.92, delta=2e-6)
        self.assertAlmostEqual(figures["dnl_lsb"], 1 - 0.92 * 255 / 254.92, delta=2e-6)

    def test_worst_in_either_order(self):
        # Cells 0 and 30 at +1% and +0.5% (0.08 I and 0.04 I), then swapped. LSB = 255.12 / 255.
        # First order: INL(8) = (0.08 - 8 * 0.12 / 255) / LSB, INL(247) = (0.08 - 247 * 0.12 / 255) / LSB.
        # Swapped: INL(8) = (0.04 - 8 * 0.12 / 255) / LSB, INL(247) = (0.04 - 247 * 0.12 / 255) / LSB.
        # The worst is 0.07624 LSB either way, at code 8 and then at code 247 (negative); the worst DNL is
        # 1.08 / LSB - 1 at code 8 and then at code 248.
        lsb = 255.12 / 255
        inl = (0.08 - 8 * 0.12 / 255) / lsb
        dnl = 1.08 / lsb - 1
        for name, errors in (("order_a", {0: 0.01, 30: 0.005}), ("order_b", {0: 0.005, 30: 0.01})):
            figures = self.figures(name, with_errors(errors))
            self.assertAlmostEqual(figures["inl_lsb"], inl, delta=2e-6, msg=name)
            self.assertAlmostEqual(figures["dnl_lsb"], dnl, delta=2e-6, msg=name)

    def test_unit_sigma(self):
        # Cells 0..29 alternate 0.5% high and low and cell 30 is exact: the 31 cells' sample deviation is
        # 0.5% of 8 I, a unit's is sqrt(8) times that, divided by c4(31) = 0.991703.
        figures = self.figures("unit_sigma", with_errors({cell: 0.005 * (-1) ** cell for cell in range(30)}))
        self.assertAlmostEqual(figures["unit_sigma_pct"], math.sqrt(8) * 0.5 / 0.991703, delta=1e-5)


class ModelWords(unittest.TestCase):
    def test_words_of_every_code(self):
        # Cell j carries 2^j A, so each level names the cells steered to o1:
        # level / R_L = 2 W - (2^35 - 1), W the steering word.
        currents = [float(2 ** j) for j in range(35)]
        folder = BUILD / "words"
        folder.mkdir(parents=True, exist_ok=True)
        levels = model.model_levels(currents, folder)
        for code, (data, zero_drrz, zero_nrz) in enumerate(levels):
            words = [round((level / R_L + 2 ** 35 - 1) / 2) for level in (data, zero_drrz, zero_nrz)]
            state = ((code ^ 0x5A) << 8) | code
            self.assertEqual(words[0], lierz_ref.data_word(code), f"data phase, code {code}")
            self.assertEqual(words[1], lierz_ref.zero_word(state), f"zero phase DRRZ, state {state:04x}")
            self.assertEqual(words[2], lierz_ref.data_word(code), f"zero phase NRZ, code {code}")

    def test_levels_of_equal_currents(self):
        # (D - 127) 2 I R_L in the data phase, 0 in the zero phase in DRRZ
        folder = BUILD / "equal"
        folder.mkdir(parents=True, exist_ok=True)
        levels = model.model_levels(nominal(), folder)
        for code, (data, zero_drrz, zero_nrz) in enumerate(levels):
            self.assertAlmostEqual(data, (code - 127) * 2 * UNIT * R_L, delta=1e-12)
            self.assertAlmostEqual(zero_drrz, 0, delta=1e-12)
            self.assertEqual(zero_nrz, data)


class BadInput(unittest.TestCase):
    def assertFails(self, name, text):
        code, figures = run_script(name, text)
        self.assertNotEqual(code, 0, name)
        self.assertEqual(figures, {}, name)

    def test_missing_file(self):
        self.assertFails("missing", None)

    def test_empty_file(self):
        self.assertFails("empty", "")

    def test_cell_missing(self):
        self.assertFails("short", currents_text(nominal()[:34]))

    def test_cell_out_of_order(self):
        lines = currents_text(nominal()).splitlines(keepends=True)
        lines[3], lines[4] = lines[4], lines[3]
        self.assertFails("order", "".join(lines))

    def test_garbled_value(self):
        self.assertFails("garbled", currents_text(nominal()).replace("3.9e-05", "3.9e-0S", 1))

    def test_not_a_number(self):
        self.assertFails("nan", currents_text(nominal()).replace("0.000312", "nan", 1))

    def test_extra_field(self):
        self.assertFails("extra", currents_text(nominal()).replace("\n", " A\n", 1))

    def test_no_full_scale(self):
        self.assertFails("zero", currents_text([0.0] * 35))


class OperatingPoint(unittest.TestCase):
    def log(self, currents):
        return "Doing analysis at TEMP = 27.000000\n" + "".join(f"i(vo1_{j}) = {current:.12e}\n" for j, current in enumerate(currents))

    def test_currents_read(self):
        self.assertEqual(model.log_currents(self.log(nominal()), 0), [float(f"{c:.12e}") for c in nominal()])

    def test_cell_missing(self):
        text = self.log(nominal()).replace("i(vo1_17) =", "i(vo2_17) =")
        with self.assertRaises(model.BenchError):
            model.log_currents(text, 0)

    def test_error_line(self):
        with self.assertRaises(model.BenchError):
            model.log_currents("Error: no such device\n" + self.log(nominal()), 0)

    def test_transient_fallback(self):
        with self.assertRaises(model.BenchError):
            model.log_currents("Transient op finished successfully\n" + self.log(nominal()), 0)

    def test_exit_code(self):
        with self.assertRaises(model.BenchError):
            model.log_currents(self.log(nominal()), 1)

    def test_deck_steers_every_cell_to_o1(self):
        text = model.deck("header.spice", "cells.spice")
        for j in range(35):
            self.assertIn(f"rsp{j} sp{j} 0 1000\n", text)
            self.assertIn(f"rsn{j} sn{j} vdd 1000\n", text)
            self.assertIn(f"vo1_{j} o1_{j} 0 dc 0.125 ac 0\n", text)
            self.assertIn(f"vo2_{j} o2_{j} 0 dc 0.125 ac 0\n", text)
            self.assertIn(f"print i(vo1_{j})\n", text)
        self.assertIn(".include header.spice\n.include cells.spice\n", text)

    def test_shared_draws(self):
        netlist = BUILD / "netlist.spice"
        BUILD.mkdir(parents=True, exist_ok=True)
        netlist.write_text(".subckt a d g s\nxs d g s s sky130_fd_pr__pfet_01v8 w=11 l=1\n.ends\n")
        self.assertEqual(model.shared_draws(netlist), [])
        netlist.write_text(".subckt a d g s\nxs d g s s sky130_fd_pr__pfet_01v8 w=11 l=1 m=1\n.ends\n")
        self.assertEqual(model.shared_draws(netlist), [])
        netlist.write_text(".subckt a d g s\nxs d g s s sky130_fd_pr__pfet_01v8 w=11\n+ l=1 m=8\n.ends\n")
        self.assertEqual(len(model.shared_draws(netlist)), 1)
        netlist.write_text(".subckt a d g s\nxs d g s s unit mult={n}\n.ends\n")
        self.assertEqual(len(model.shared_draws(netlist)), 1)

    def test_admittances(self):
        # a pin drawing 10 fF at 60.55 MHz and 1 uS prints -(1e-6 + j 3.804e-6) A for 1 V
        text = "".join(f"v{pin}#branch = -1.000000e-06,-3.804469e-06\n" for run in model.AC_RUNS for pin in run)
        cells = model.cell_admittances(model.log_admittances(text))
        self.assertAlmostEqual(cells["c_on"][0], 10e-15, delta=1e-19)
        self.assertAlmostEqual(cells["g_off"][34], 1e-6, delta=1e-15)

    def test_admittance_missing(self):
        text = "".join(f"v{pin}#branch = -1e-06,-3.8e-06\n" for run in model.AC_RUNS for pin in run)
        with self.assertRaises(model.BenchError):
            model.log_admittances(text.replace("vo2_20#branch", "vo2_21#branch"))
        with self.assertRaises(model.BenchError):
            model.cell_admittances(model.log_admittances(text.replace("-3.8e-06", "3.8e-06")))


# ---- the switching run: a record written from known delays, skews, charges and shifts ----

WIDTH = 9e-12
TYPE_DELAY = {("R", "up", "stale"): 408e-12, ("R", "up", "fresh"): 415e-12, ("R", "dn", "stale"): 409e-12,
              ("R", "dn", "fresh"): 416e-12, ("F", "up", "stale"): 404e-12, ("F", "up", "fresh"): 411e-12,
              ("F", "dn", "stale"): 405e-12, ("F", "dn", "fresh"): 412e-12}
KAPPA = 3e-12         # charge per ampere on the new side, and -KAPPA on the old: the edge looks 3 ps early
HOLD = 0.5e-12        # a held cell whose input changed: this much more charge per ampere on its side


def skew(j, edge):
    return (1e-12 * ((j * 7) % 11 - 5) / 5 if j < 31 else -20e-12) + (0.5e-12 if edge == "F" else 0.0)


def way_skew(j):
    return 0.8e-12 * ((j * 5) % 7 - 3) / 3


def shift(edge, n):
    # linear in the MSB cells switching, zero at 16: 1 ps at n = 1 for R, -2 ps at n = 31 for F
    return (1e-12 * (16 - n) / 15 if n < 16 else 0.0) if edge == "R" else (-2e-12 * (n - 16) / 15 if n > 16 else 0.0)


def synthetic_record(skews=True):
    """o1 and o2 currents of every cell through the switching run's sequence: logistic edges at the type's
    delay plus the cell's skews and the count's shift, each with a Gaussian charge on both sides."""
    table = switching.states()
    t = np.arange(0, switching.edge_time(switching.PHASES - 1) + 2e-9, 1e-12)
    unit = np.array([8 * UNIT] * 31 + [UNIT, 2 * UNIT, 4 * UNIT, UNIT])
    share = np.tile(np.array([table[j][0] for j in range(35)], float), (len(t), 1))
    extra1 = np.zeros((len(t), 35))
    extra2 = np.zeros((len(t), 35))
    for p, j, kind, how, count in switching.events(table):
        edge = switching.EDGES[p % 2]
        te = switching.edge_time(p)
        if kind == "hold":
            at = te + TYPE_DELAY[(edge, "up" if how else "dn", "stale")]
            pulse = unit[j] * HOLD * np.exp(-0.5 * ((t - at) / WIDTH) ** 2) / (WIDTH * math.sqrt(2 * math.pi))
            (extra1 if how else extra2)[:, j] += pulse
            continue
        at = te + TYPE_DELAY[(edge, kind, how)] + shift(edge, count)
        if skews:
            at += skew(j, edge) + (way_skew(j) if kind == "up" else -way_skew(j))
        step = 1 / (1 + np.exp(-np.clip((t - at) / WIDTH, -50, 50)))
        after = t >= te - 0.5e-9
        new = table[j][p]
        share[after, j] = (step if new else 1 - step)[after]
        # the charge comes in a tail after the edge, where it leaves the 50% crossing where it was
        tail = at + 150e-12
        pulse = unit[j] * KAPPA * np.exp(-0.5 * ((t - tail) / WIDTH) ** 2) / (WIDTH * math.sqrt(2 * math.pi))
        (extra1 if new else extra2)[:, j] += pulse
        (extra2 if new else extra1)[:, j] -= pulse
    return t, share * unit + extra1, (1 - share) * unit + extra2


class Switching(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.t, cls.i1, cls.i2 = synthetic_record()
        cls.events = switching.measure(cls.t, cls.i1, cls.i2)
        cls.fit = switching.fit(cls.events)
        cls.summary = switching.summary(cls.events)

    def test_types(self):
        # the effective delay is t50 less the differential charge over 2 I: KAPPA earlier, and the mean
        # skews are zero over the MSB cells by construction
        offset = {edge: sum(skew(j, edge) for j in range(31)) / 31 for edge in "RF"}
        for (edge, way, history), delay in TYPE_DELAY.items():
            got = self.fit["delay"][switching.switch_index(edge, way, history)]
            self.assertAlmostEqual(got, delay + offset[edge] - KAPPA, delta=0.05e-12, msg=(edge, way, history))

    def test_skews(self):
        for j in range(35):
            for k, edge in enumerate("RF"):
                mean = sum(skew(i, edge) for i in range(31)) / 31
                self.assertAlmostEqual(self.fit["skew"][j][k], skew(j, edge) - mean, delta=0.05e-12, msg=(j, edge))
            mean = sum(way_skew(i) for i in range(31)) / 31
            self.assertAlmostEqual(self.fit["way"][j], way_skew(j) - mean, delta=0.05e-12, msg=j)

    def test_shifts(self):
        self.assertAlmostEqual(self.fit["shift"][0][0], 1e-12, delta=0.05e-12)
        self.assertAlmostEqual(self.fit["shift"][0][1], 0.0, delta=0.05e-12)
        self.assertAlmostEqual(self.fit["shift"][1][0], 0.0, delta=0.05e-12)
        self.assertAlmostEqual(self.fit["shift"][1][1], -2e-12, delta=0.05e-12)
        self.assertLess(self.fit["rms"], 0.02e-12)

    def test_charges_and_width(self):
        # a logistic's 10-90% time is 2 ln 9 of its scale; the charges are what the record carries
        for k in range(8):
            self.assertAlmostEqual(self.summary["kappa_new"][k], KAPPA, delta=0.02e-12)
            self.assertAlmostEqual(self.summary["kappa_old"][k], -KAPPA, delta=0.02e-12)
            self.assertAlmostEqual(self.summary["width"][k], 2 * math.log(9) * WIDTH, delta=0.2e-12)
        for k in range(4):
            self.assertAlmostEqual(self.summary["hold_on"][k], HOLD, delta=0.02e-12)
            self.assertAlmostEqual(self.summary["hold_off"][k], 0.0, delta=0.02e-12)

    def test_record_file(self):
        folder = BUILD / "switching"
        folder.mkdir(parents=True, exist_ok=True)
        data = np.column_stack([self.t] + [col for j in range(35) for col in (self.i1[:, j], self.i2[:, j])])
        np.savetxt(folder / "good.dat", data[::5])
        t, i1, i2 = switching.read_record(folder / "good.dat")
        self.assertEqual(i1.shape, (len(data[::5]), 35))
        np.savetxt(folder / "short.dat", data[:2000:5])
        with self.assertRaises(switching.SwitchingError):
            switching.read_record(folder / "short.dat")
        np.savetxt(folder / "narrow.dat", data[::5, :-1])
        with self.assertRaises(switching.SwitchingError):
            switching.read_record(folder / "narrow.dat")
        bad = data[::5].copy()
        bad[100, 7] = np.nan
        np.savetxt(folder / "nan.dat", bad)
        with self.assertRaises(switching.SwitchingError):
            switching.read_record(folder / "nan.dat")
        with self.assertRaises(switching.SwitchingError):
            switching.read_record(folder / "none.dat")

    def test_cell_that_never_switches(self):
        i1, i2 = self.i1.copy(), self.i2.copy()
        i1[:, 20], i2[:, 20] = 0.0, 8 * UNIT
        with self.assertRaises(switching.SwitchingError):
            switching.measure(self.t, i1, i2)

    def test_ac_prints(self):
        y = switching.log_admittances("vop#branch = -4.0e-02,-2.86e-04\nvon#branch = -4.0e-02,-3.5e-04\n")
        self.assertAlmostEqual(y[0].imag, 2.86e-4, delta=1e-12)
        with self.assertRaises(switching.SwitchingError):
            switching.log_admittances("vop#branch = -4.0e-02,-2.86e-04\n")


# ---- the model's dynamic part against a reference of ideal steps ----

def ideal_params(delays, shifts=None, currents=None):
    """A parameter file of equal cells: no charge, the given delay by switch type (a function of the type's
    index), a shift table by edge (a function of edge and n), C and G at each pin independent of steering."""
    currents = currents or nominal()
    lines = [f"current {j} 0 {c!r}" for j, c in enumerate(currents)]
    for j in range(35):
        lines += [f"delay {j} {k} {delays(k)!r}" for k in range(8)]
        lines.append(f"width {j} 0 {WIDTH!r}")
    lines += [f"kappa_new {k} 0 0.0" for k in range(8)] + [f"kappa_old {k} 0 0.0" for k in range(8)]
    lines += [f"hold_on {k} 0 0.0" for k in range(4)] + [f"hold_off {k} 0 0.0" for k in range(4)]
    lines += [f"shift {e} {n} {(shifts(e, n) if shifts else 0.0)!r}" for e in range(2) for n in range(32)]
    for name, value in (("c_on", 10e-15), ("c_off", 10e-15), ("g_on", 1e-7), ("g_off", 1e-7)):
        lines += [f"{name} {j} 0 {value!r}" for j in range(35)]
    lines += ["c_node 0 0 2.4e-12", "c_node 1 0 2.4e-12", "g_node 0 0 0.04", "g_node 1 0 0.04", "v_rest 0 0 0.125"]
    return "\n".join(lines) + "\n"


def reference_rest(mode, delays, shifts=None):
    """The residual of ideal current steps at each cell's switching instant, by the same rules as the model
    (type from the input's value at the last edge of the same kind, shift from the MSB cells switching)."""
    first, period, per_cycle = model.FIRST_EDGE, model.PERIOD, model.PER_CYCLE
    cycles = lierz_ref.expect_case(str(model.CASES[mode]), model.RECORD_FIRST + model.CYCLES + 1)
    weight = np.array([8] * 31 + [1, 2, 4, 1]) * 2 * UNIT * R_L
    bits = lambda word: np.array([(word >> j) & 1 for j in range(35)])
    state, last = bits(lierz_ref.zero_word(lierz_ref.SEED)), [bits(lierz_ref.data_word(127)), None]
    last[1] = state.copy()
    times, steps = [], []
    for c in cycles:
        # a register the reference leaves unknown before its first edge in reset holds its reset word
        b = last[0] if c.b is None else bits(c.b)
        r = last[1] if c.r is None else bits(c.r)
        for edge, word, te in ((0, b, first + c.n * period), (1, r, first + c.n * period + period / 2)):
            n = int(np.sum(word[:31] != state[:31]))
            for j in np.nonzero(word != state)[0]:
                k = 4 * edge + 2 * (1 - word[j]) + int(word[j] != last[edge][j])
                times.append(te + delays(k) + (shifts(edge, n) if shifts else 0.0))
                steps.append(weight[j] * (1 if word[j] else -1))
            last[edge] = word
            state = word
    level0 = float(np.sum(weight * (2 * bits(lierz_ref.zero_word(lierz_ref.SEED)) - 1))) / 2
    t0 = first + model.RECORD_FIRST * period
    edges = t0 + np.arange(model.CYCLES * per_cycle + 1) * (period / per_cycle)
    times, steps = np.array(times), np.array(steps)
    area = np.array([level0 * (e - t0) + np.sum(steps * np.clip(e - times, 0, None)) for e in edges])
    x = np.diff(area) / (period / per_cycle)
    nrz = mode == "nrz"
    codes = spectrum.record_codes(str(model.CASES[mode]), t0, first, period, model.CYCLES, str(model.TONE_CODES), nrz)
    rest, delay, _ = spectrum.residual(x, codes, period, per_cycle, model.TONE, period if nrz else None)
    bins = np.arange(1, len(rest) + 1)
    return np.delete(rest * np.exp(2j * np.pi * bins * delay / (model.CYCLES * period)), model.TONE - 1)


def history(k):
    # 6 ps later where the input changed at the last edge of its kind, 3 ps later at falling edges
    return 405e-12 + 6e-12 * (k % 2) + (3e-12 if k < 4 else 0.0)


class Dynamic(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = BUILD / "dynamic"
        cls.folder.mkdir(parents=True, exist_ok=True)
        cls.program = model.compile_model(cls.folder)

    def tone(self, name, text, mode):
        params = self.folder / f"{name}.params"
        params.write_text(text)
        return model.tone_figures(model.model_tone(self.program, params, self.folder, mode), mode)

    def assertMatches(self, ours, rest):
        # same spurs bin by bin: the signed overlap near 1 and the same level within 0.5 dB
        overlap = np.vdot(rest, ours["rest"]).real / (np.linalg.norm(rest) * np.linalg.norm(ours["rest"]))
        self.assertGreater(overlap, 0.97)
        self.assertAlmostEqual(ours["added"], 20 * math.log10(np.max(np.abs(rest))), delta=0.5)

    def test_equal_cells(self):
        # No timing difference at all: the pattern alone and nothing added. Its SFDR is the ideal pattern's,
        # 61.11 dBc in DRRZ and 60.47 dBc held in NRZ; the fundamental's amplitude is 127.5 LSB times
        # sinc(31 / 128) in NRZ, and half the half period's sinc(31 / 256) in DRRZ.
        amplitude = 127.5 * 2 * UNIT * R_L
        for mode, sfdr, fundamental in (("drrz", 61.11, amplitude * 0.5 * np.sinc(31 / 256)),
                                        ("nrz", 60.47, amplitude * np.sinc(31 / 128))):
            ours = self.tone("equal", ideal_params(lambda k: 410e-12), mode)
            self.assertAlmostEqual(ours["sfdr"], sfdr, delta=0.02, msg=mode)
            self.assertLess(ours["added"], -110, msg=mode)
            self.assertAlmostEqual(2 * ours["fundamental"] / fundamental, 1.0, delta=0.005, msg=mode)

    def test_history(self):
        ours = self.tone("history", ideal_params(history), "drrz")
        rest = reference_rest("drrz", history)
        self.assertMatches(ours, rest)
        self.assertGreater(ours["added"], -80)

    def test_history_swapped(self):
        # the same delays given to the other history: the spurs change sign
        swapped = lambda k: history(k ^ 1)
        ours = self.tone("swapped", ideal_params(swapped), "drrz")
        rest = reference_rest("drrz", history)
        overlap = np.vdot(rest, ours["rest"]).real / (np.linalg.norm(rest) * np.linalg.norm(ours["rest"]))
        self.assertLess(overlap, -0.97)

    def test_history_doubled(self):
        doubled = lambda k: 405e-12 + 12e-12 * (k % 2) + (3e-12 if k < 4 else 0.0)
        ours = self.tone("doubled", ideal_params(doubled), "drrz")
        self.assertAlmostEqual(ours["added"], self.tone("history", ideal_params(history), "drrz")["added"] + 6.02,
                               delta=0.5)

    def test_count_shift_nrz(self):
        # in NRZ the instant follows the MSB cells switching: 0.2 ps each, at rising edges
        shifts = lambda e, n: 0.2e-12 * n if e == 0 else 0.0
        ours = self.tone("count", ideal_params(lambda k: 410e-12, shifts), "nrz")
        self.assertMatches(ours, reference_rest("nrz", lambda k: 410e-12, shifts))

    def test_missing_dynamic_parameter(self):
        text = "".join(line + "\n" for line in ideal_params(history).splitlines() if not line.startswith("shift 1 "))
        with self.assertRaises(model.BenchError):
            self.tone("missing", text, "drrz")

    def test_garbled_parameter(self):
        text = ideal_params(history).replace("width 3 0", "width 3 x", 1)
        with self.assertRaises(model.BenchError):
            self.tone("garbled", text, "drrz")


class WholeBench(unittest.TestCase):
    def run_params(self, name, text):
        folder = BUILD / name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "model.params"
        if text is not None:
            path.write_text(text)
        done = subprocess.run([sys.executable, str(ROOT / "benches/model.py"), "--params", str(path), "--dir", str(folder)],
                              capture_output=True, text=True)
        return done.returncode, dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in done.stdout.splitlines())

    def test_every_figure(self):
        code, figures = self.run_params("whole", ideal_params(history))
        self.assertEqual(code, 0)
        for name in ("inl_lsb", "dnl_lsb", "sfdr_dbc", "sfdr_nrz_dbc", "drrz_gain_db", "added_spur_dbc",
                     "added_spur_nrz_dbc"):
            self.assertIn(name, figures)
        self.assertAlmostEqual(figures["drrz_gain_db"], figures["sfdr_dbc"] - figures["sfdr_nrz_dbc"], delta=1e-4)
        self.assertLess(figures["inl_lsb"], 1e-9)

    def test_no_params(self):
        code, figures = self.run_params("whole_none", None)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_nan_param(self):
        code, figures = self.run_params("whole_nan", ideal_params(history).replace("current 5 0", "current 5 0 nan #", 1))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
