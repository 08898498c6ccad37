#!/usr/bin/env python3
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/flow_test"
STAGE = "sky130hd/lierz_logic/base"
RULE = "=" * 74
DASHES = "-" * 74


def section(title, body):
    return f"\n{RULE}\nfinish {title}\n{DASHES}\n{body}\n"


def path(start, corner, kind, slack, edges=None):
    """One report_checks path as the flow prints it, cut to the lines the parser reads."""
    launch, capture = edges or ((0.0, "ckl", "rise"), (4.0, "ckl", "rise"))
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: {start}\nEndpoint: _376_ (rising edge-triggered flip-flop clocked by ckl)\n"
            f"Path Group: ckl\nPath Type: {kind}\nCorner: {corner}\n\n"
            "   Delay     Time   Description\n"
            "-----------------------------------------------------------\n"
            f"   {launch[0]:.3f}    {launch[0]:.3f}   clock {launch[1]} ({launch[2]} edge)\n"
            f"   0.027    {launch[0] + 0.027:.3f} v d[2] (in)\n"
            f"            {launch[0] + 0.5:.3f}   data arrival time\n\n"
            f"   {capture[0]:.3f}    {capture[0]:.3f}   clock {capture[1]} ({capture[2]} edge)\n"
            f"   0.629    {capture[0] + 0.629:.3f}   clock network delay (propagated)\n"
            "-----------------------------------------------------------\n"
            f"            {slack:.3f}   slack ({verdict})\n\n")


D_SETUP = ((2.0, "clk", "fall"), (4.0, "ckl", "rise"))
D_HOLD = ((2.0, "clk", "fall"), (0.0, "ckl", "rise"))


def finish_report(slow_setup=(-0.090, 0.013), fast_setup=(1.095,), slow_hold=(0.631,), fast_hold=(0.196, 0.444),
                  d_slack=None, drop=None):
    """The final report: the flow's worst slack and worst hold path, then each corner's sections."""
    d_slack = d_slack or {"slow": (1.864, 1.540), "fast": (2.151, 1.611)}
    setup = {"slow": slow_setup, "fast": fast_setup}
    hold = {"slow": slow_hold, "fast": fast_hold}
    worst_setup = min(slow_setup + fast_setup)
    worst_hold_corner = min(("slow", "fast"), key=lambda corner: min(hold[corner]))
    parts = [("report_worst_slack", f"worst slack max {worst_setup:.2f}"),
             ("report_checks -path_delay min", path("_419_", worst_hold_corner, "min", round(min(hold[worst_hold_corner]), 2)))]
    for corner in ("slow", "fast"):
        parts.append((f"report_checks -path_delay max -corner {corner}",
                      "".join(path("_418_", corner, "max", slack) for slack in setup[corner])))
        parts.append((f"report_checks -path_delay max -from d -corner {corner}",
                      path("d[2]", corner, "max", d_slack[corner][0], D_SETUP)))
        parts.append((f"report_checks -path_delay min -corner {corner}",
                      "".join(path("_416_", corner, "min", slack) for slack in hold[corner])))
        parts.append((f"report_checks -path_delay min -from d -corner {corner}",
                      path("d[3]", corner, "min", d_slack[corner][1], D_HOLD)))
    return "".join(section(title, body) for title, body in parts if title != drop)


DRC_TWO = """violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 31.4 ) - ( 20.3, 31.5 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 PIN/VPWR
	bbox = ( 40.2, 11.0 ) - ( 40.3, 11.1 ) on Layer met2
"""


def route_log(violations=0, nets=0, pins=0):
    return ("[INFO DRT-0199]   Number of violations = 16.\n"
            f"[INFO DRT-0199]   Number of violations = {violations}.\n"
            "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
            f"[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {pins} pin violations.\n")


REPORT_LOG = """Cell type report:                       Count       Area
  Fill cell                               583    2577.47
  Tap cell                                 96     120.12
  Clock buffer                             11     253.99
  Timing Repair Buffer                    100     770.74
  Sequential cell                          97    1999.42
  Multi-Input combinational cell          202    1109.81
  Total                                  1089    6831.55
Report metrics stage 6, finish...
Design area 4254 um^2 62% utilization.
"""


def run(name, finish=None, drc="", log=None, antennas="", report_log=REPORT_LOG, missing=()):
    """The parser on a typed-in flow folder; returns (exit code, figures)."""
    work = BUILD / name
    shutil.rmtree(work, ignore_errors=True)
    files = {f"reports/{STAGE}/6_finish.rpt": finish_report() if finish is None else finish,
             f"reports/{STAGE}/5_route_drc.rpt": drc,
             f"reports/{STAGE}/drt_antennas.log": antennas,
             f"logs/{STAGE}/5_2_route.log": route_log() if log is None else log,
             f"logs/{STAGE}/6_report.log": report_log}
    for relative, text in files.items():
        if relative.split("/")[-1] in missing:
            continue
        (work / relative).parent.mkdir(parents=True, exist_ok=True)
        (work / relative).write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "benches/flow.py"), "--reports", str(work)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return done.returncode, figures


class Known(unittest.TestCase):
    def test_excerpt(self):
        code, figures = run("excerpt")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["worst_slack_ns"], -0.090, delta=1e-9)
        self.assertAlmostEqual(figures["setup_slack_slow_ns"], -0.090, delta=1e-9)
        self.assertAlmostEqual(figures["setup_slack_fast_ns"], 1.095, delta=1e-9)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.631, delta=1e-9)
        self.assertAlmostEqual(figures["hold_slack_fast_ns"], 0.196, delta=1e-9)
        # d at the pin: 2 ns less the setup slack before the edge, 2 ns less the hold slack after it
        self.assertAlmostEqual(figures["d_setup_ns"], 2.0 - 1.864, delta=1e-9)
        self.assertAlmostEqual(figures["d_hold_ns"], 2.0 - 1.540, delta=1e-9)
        self.assertEqual(figures["violations"], 0)
        self.assertEqual(figures["cells"], 1089 - 583 - 96)
        self.assertEqual(figures["area_um2"], 4254)

    def test_hold_worst_either_corner(self):
        for slow, fast, worst in (((0.05,), (0.30,), 0.05), ((0.30,), (0.05,), 0.05)):
            with self.subTest(slow=slow, fast=fast):
                code, figures = run("hold_order", finish_report(slow_setup=(0.4,), fast_setup=(1.2,),
                                                                slow_hold=slow, fast_hold=fast))
                self.assertEqual(code, 0)
                self.assertAlmostEqual(figures["worst_slack_ns"], worst, delta=1e-9)

    def test_setup_worst_either_corner(self):
        for slow, fast in (((0.25, 0.7), (0.9,)), ((0.9,), (0.7, 0.25))):
            with self.subTest(slow=slow, fast=fast):
                code, figures = run("setup_order", finish_report(slow_setup=slow, fast_setup=fast,
                                                                 slow_hold=(0.6,), fast_hold=(0.5,)))
                self.assertEqual(code, 0)
                self.assertAlmostEqual(figures["worst_slack_ns"], 0.25, delta=1e-9)

    def test_d_takes_the_larger_requirement(self):
        code, figures = run("d_order", finish_report(d_slack={"slow": (1.5, 1.9), "fast": (1.8, 1.2)}))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["d_setup_ns"], 0.5, delta=1e-9)
        self.assertAlmostEqual(figures["d_hold_ns"], 0.8, delta=1e-9)

    def test_violations_add_up(self):
        code, figures = run("violations", drc=DRC_TWO, log=route_log(violations=2, nets=3, pins=5),
                            antennas="Net: net12\n  Pin: _201_/A  (sky130_fd_sc_hd__nand2_1)\n")
        self.assertEqual(code, 0)
        self.assertEqual(figures["drc_violations"], 2)
        self.assertEqual(figures["antenna_nets"], 3)
        self.assertEqual(figures["violations"], 5)


class Fails(unittest.TestCase):
    def assert_fails(self, name, **kwargs):
        code, figures = run(name, **kwargs)
        self.assertNotEqual(code, 0)
        self.assertNotIn("violations", figures)
        self.assertNotIn("worst_slack_ns", figures)

    def test_missing_corner_section(self):
        self.assert_fails("no_fast_hold", finish=finish_report(drop="report_checks -path_delay min -corner fast"))

    def test_missing_worst_slack(self):
        self.assert_fails("no_worst", finish=finish_report(drop="report_worst_slack"))

    def test_missing_d_section(self):
        self.assert_fails("no_d", finish=finish_report(drop="report_checks -path_delay max -from d -corner slow"))

    def test_garbled_slack(self):
        self.assert_fails("garbled", finish=finish_report().replace("slack (MET)", "slack MET", 1))

    def test_corners_disagree_with_the_flow(self):
        text = finish_report().replace("worst slack max -0.09", "worst slack max 0.20")
        self.assert_fails("disagree", finish=text)

    def test_wrong_corner_in_section(self):
        body = finish_report()
        head, tail = body.split("finish report_checks -path_delay max -corner fast", 1)
        self.assert_fails("wrong_corner", finish=head + "finish report_checks -path_delay max -corner fast"
                          + tail.replace("Corner: fast", "Corner: slow", 1))

    def test_missing_drc_report(self):
        self.assert_fails("no_drc", missing=("5_route_drc.rpt",))

    def test_drc_report_against_log(self):
        self.assert_fails("drc_mismatch", drc=DRC_TWO)

    def test_missing_router_count(self):
        self.assert_fails("no_count", log="[INFO ANT-0002] Found 0 net violations.\n"
                                          "[INFO ANT-0001] Found 0 pin violations.\n")

    def test_missing_antenna_check(self):
        self.assert_fails("no_antenna", log="[INFO DRT-0199]   Number of violations = 0.\n")

    def test_missing_antenna_report(self):
        self.assert_fails("no_antenna_report", missing=("drt_antennas.log",))

    def test_missing_cell_report(self):
        self.assert_fails("no_cells", report_log="Design area 4254 um^2 62% utilization.\n")

    def test_missing_final_report(self):
        self.assert_fails("no_finish", missing=("6_finish.rpt",))


if __name__ == "__main__":
    unittest.main(verbosity=2)
