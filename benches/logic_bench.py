#!/usr/bin/env python3
"""The logic's self-checking bench: the RTL and the synthesised netlist in Icarus against the model.

Runs the programs that `make logic-bench` compiles into build/logic/: for every case in tests/cases
(function, fullscale, settling, sfdr), lierz_logic_tb on the RTL and on the netlist, checked cycle by
cycle against benches/lierz_ref.py; and lierz_logic_reset_tb on both, in DRRZ and in NRZ.
Prints `failures = N` (mismatches against the model, and reset checks that failed) and
`unknown_outputs = N` (output bits that were x or z when checked). A program that does not run to its
end, or prints no figures, counts as a failure and makes the bench exit non-zero; mismatches are
figures, judged by the logic rows.
Usage: python3 benches/logic_bench.py   (from the project's root)
"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lierz_ref  # noqa: E402

LOGIC = Path("build/logic")
CASES = ["function", "fullscale", "settling", "sfdr"]
EXTRA = 4  # cycles checked past a case's last vector (the case holds it)


def run(program, args):
    """Runs one Icarus program; returns (failures, unknown) or None if it gave no figures."""
    done = subprocess.run(["vvp", "-n", str(program), *args], capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    figures = dict(re.findall(r"(?m)^(failures|unknown) = (\d+)$", text))
    for line in text.splitlines():
        if re.match(r"cycle |\d+: |error", line):
            print(f"  {program.name}: {line}")
    if done.returncode != 0 or len(figures) != 2:
        print(f"  {program.name}: did not finish (exit {done.returncode})")
        return None
    return int(figures["failures"]), int(figures["unknown"])


def expect_line(cycle):
    """{r, b} in binary for $readmemb; b all x where the model leaves it unknown (before reset)."""
    b = "x" * 35 if cycle.b is None else f"{cycle.b:035b}"
    return f"{cycle.r:035b}{b}\n"


def main():
    failures = unknown = broken = 0
    runs = []
    for case in CASES:
        vectors = lierz_ref.read_case(f"tests/cases/{case}.txt")
        cycles = len(vectors) + EXTRA
        expect = LOGIC / f"expect_{case}.bin"
        expect.write_text("".join(expect_line(c) for c in lierz_ref.expect(vectors, cycles)))
        for view in ("rtl", "gate"):
            runs.append((LOGIC / f"tb_{view}_{case}.vvp", [f"+expect={expect}", f"+cycles={cycles}"]))
    for view in ("rtl", "gate"):
        for mode in (1, 0):
            runs.append((LOGIC / f"tb_reset_{view}.vvp", [f"+mode={mode}"]))
    for program, args in runs:
        result = run(program, args)
        if result is None:
            failures, broken = failures + 1, broken + 1
            continue
        failures += result[0]
        unknown += result[1]
        print(f"  {program.name} {' '.join(a for a in args if not a.startswith('+expect'))}: "
              f"failures {result[0]}, unknown {result[1]}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
