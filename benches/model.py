#!/usr/bin/env python3
import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "rtl/lierz_model.sv", ROOT / "benches/lierz_model_tb.sv"]
CELLS = 35
MSB_CELLS = 31
MSB_UNITS = 8
CODES = 256
V_MID = 0.125
R_GATE = 1000.0

DECK = """Lierz model: cell currents of bias and array, every cell to o1, every o pin at mid-swing
.include {header}
.include {netlist}

* supply and reference
vsup vdd 0 {{vdd}}
vr vr0 0 {{vref}}
rvr vr0 vref 1k

xbias vdd 0 vref vbp vbc lierz_bias
xarr vdd 0 vbp vbc {sp} {sn} {o1} {o2} lierz_array

* switch gates: sp low, sn high
{gates}

* o pins, each on its own source
{outputs}

.control
set num_threads=1
set numdgt=12
op
{prints}
shell python3 {cpu_time}
.endc
.end
"""


class BenchError(Exception):
    pass


def pins(prefix):
    return " ".join(f"{prefix}{j}" for j in range(CELLS))


def deck(header, netlist):
    gates = "\n".join(f"rsp{j} sp{j} 0 {R_GATE:g}\nrsn{j} sn{j} vdd {R_GATE:g}" for j in range(CELLS))
    outputs = "\n".join(f"vo1_{j} o1_{j} 0 {V_MID}\nvo2_{j} o2_{j} 0 {V_MID}" for j in range(CELLS))
    prints = "\n".join(f"print i(vo1_{j})" for j in range(CELLS))
    return DECK.format(header=header, netlist=netlist, sp=pins("sp"), sn=pins("sn"), o1=pins("o1_"), o2=pins("o2_"),
                       gates=gates, outputs=outputs, prints=prints,
                       cpu_time=ROOT / "benches/cpu_time.py")


def shared_draws(netlist):
    """Instance lines that copy a device with m= or mult=: such copies share one mismatch draw."""
    text = re.sub(r"\n[ \t]*\+", " ", Path(netlist).read_text(errors="replace"))
    return [line.strip()[:120] for line in text.splitlines()
            if re.match(r"\s*[xm]", line, re.I)
            and not all(is_one(value) for value in re.findall(r"(?i)\s(?:m|mult)\s*=\s*(\S+)", line))]


def is_one(value):
    try:
        return float(value) == 1
    except ValueError:
        return False


def simulate(folder, header, netlist):
    """The 35 cell currents from one operating point, written to currents.txt."""
    if copies := shared_draws(netlist):
        raise BenchError(f"the netlist copies a device with m=, so its copies share one mismatch draw: {copies[0]}")
    path = folder / "model_op.sp"
    path.write_text(deck(header, netlist))
    with open(folder / "model_op.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    currents = log_currents((folder / "model_op.log").read_text(errors="replace"), done.returncode)
    write_currents(folder / "currents.txt", currents)
    return folder / "currents.txt"


def log_currents(text, returncode):
    """The cell currents that the operating point printed."""
    # An operating point that converged only through ngspice's transient fallback may have left a node unsettled.
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|aborted|Timestep too small|singular matrix|Transient op", line)]
    if returncode or bad:
        raise BenchError(f"the operating point failed: {bad[0] if bad else 'ngspice exit ' + str(returncode)}")
    found = {}
    for j, value in re.findall(r"(?m)^i\(vo1_(\d+)\)\s*=\s*(\S+)\s*$", text):
        try:
            found[int(j)] = float(value)
        except ValueError:
            raise BenchError(f"the current of cell {j} is not a number: {value}") from None
    if missing := [j for j in range(CELLS) if j not in found]:
        raise BenchError(f"the operating point printed no current for cell {missing[0]}")
    return [found[j] for j in range(CELLS)]


def write_currents(path, currents):
    path.write_text("".join(f"{j} {current!r}\n" for j, current in enumerate(currents)))


def read_currents(path):
    """Cell currents in amperes, from lines 'index current' for cells 0..34 in order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no current file: {error}") from None
    if len(lines) != CELLS:
        raise BenchError(f"{path}: {len(lines)} lines, not one for each of {CELLS} cells")
    currents = []
    for j, line in enumerate(lines):
        fields = line.split()
        try:
            if len(fields) != 2 or int(fields[0]) != j:
                raise ValueError
            current = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}: line {j + 1} is not 'index current' for cell {j}: {line!r}") from None
        if not math.isfinite(current):
            raise BenchError(f"{path}: the current of cell {j} is {fields[1]}")
        currents.append(current)
    return currents


def model_levels(currents, folder):
    """Levels of every code from the real-number model in Icarus: data phase, zero phase in DRRZ and in NRZ."""
    program = folder / "lierz_model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "lierz_model_tb", "-o", str(program), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"the model did not compile: {(compiled.stderr or compiled.stdout).strip()}")
    done = subprocess.run(["vvp", "-n", str(program), *(f"+i{j}={current!r}" for j, current in enumerate(currents))],
                          capture_output=True, text=True)
    (folder / "levels.txt").write_text(done.stdout)
    levels = {int(code): tuple(map(float, phases))
              for code, *phases in re.findall(r"(?m)^level (\d+) (\S+) (\S+) (\S+)$", done.stdout)}
    if (done.returncode or "levels done" not in done.stdout or sorted(levels) != list(range(CODES))
            or not all(map(math.isfinite, sum(levels.values(), ())))):
        raise BenchError(f"the model run failed: {(done.stderr + done.stdout).strip()[-300:]}")
    return [levels[code] for code in range(CODES)]


def linearity(levels):
    """Endpoint INL and DNL, worst absolute value over codes, in LSB of the line through codes 0 and 255."""
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        raise BenchError(f"the full scale is {levels[-1] - levels[0]:.4g} V, so no LSB can be defined")
    inl = max(abs((level - levels[0]) / lsb - code) for code, level in enumerate(levels))
    dnl = max(abs((levels[code] - levels[code - 1]) / lsb - 1) for code in range(1, len(levels)))
    return inl, dnl


def unit_sigma_pct(currents):
    """sigma(I)/I of one unit source, from the spread of the 31 MSB cells: each sums 8 units, so sqrt(8) times theirs."""
    msb = currents[:MSB_CELLS]
    n = len(msb)
    # The sample deviation of 31 cells reads 0.8% low on average; dividing by c4 leaves an estimate whose
    # mean over samples is sigma itself.
    c4 = math.sqrt(2 / (n - 1)) * math.exp(math.lgamma(n / 2) - math.lgamma((n - 1) / 2))
    return 100 * math.sqrt(MSB_UNITS) * statistics.stdev(msb) / statistics.fmean(msb) / c4


def figures(currents, folder):
    levels = [data for data, _, _ in model_levels(currents, folder)]
    inl, dnl = linearity(levels)
    return {"inl_lsb": inl, "dnl_lsb": dnl, "unit_sigma_pct": unit_sigma_pct(currents),
            "unit_current_ua": 1e6 * sum(currents) / CODES}


def main(argv):
    parser = argparse.ArgumentParser(description="Cell currents of bias and array at one corner and sample, "
                                     "then endpoint INL and DNL of the real-number model over all codes.")
    parser.add_argument("--currents", type=Path, help="take the cell currents from this file and simulate nothing")
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise BenchError("no run folder: give --dir, or let signoff set SIGNOFF_DIR")
        folder = Path(folder).resolve()
        path = args.currents
        if path is None:
            header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
            if not header or not netlist:
                raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: signoff runs this bench")
            path = simulate(folder, header, netlist)
        values = figures(read_currents(path), folder)
    except (BenchError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
