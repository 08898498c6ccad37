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
            self.assertIn(f"vo1_{j} o1_{j} 0 0.125\n", text)
            self.assertIn(f"vo2_{j} o2_{j} 0 0.125\n", text)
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


if __name__ == "__main__":
    unittest.main()
