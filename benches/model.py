#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lierz_ref  # noqa: E402
import spectrum  # noqa: E402
import switching  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "rtl/lierz_model.sv", ROOT / "benches/lierz_model_tb.sv"]
CELLS = 35
MSB_CELLS = 31
MSB_UNITS = 8
CODES = 256
V_MID = 0.125
R_GATE = 1000.0
F_AC = 60.55e6
C_BENCH = 2e-12

# The tone: the sfdr deck's case and its record (cycles 13 to 140), and the same case in NRZ. The model's
# cycle n has its rising clock pin edge at (n + 1) periods.
PERIOD = 4e-9
FIRST_EDGE = PERIOD
RECORD_FIRST = 13
CYCLES, PER_CYCLE, TONE = 128, 32, 31
CASES = {"drrz": ROOT / "tests/cases/sfdr.txt", "nrz": ROOT / "tests/cases/sfdr_nrz.txt"}
TONE_CODES = ROOT / "tests/cases/sine_31of128.txt"

# Pins whose admittance the AC runs read, every cell steered to o1: a kind's pin it is steered to (on)
# and the pin it is steered away from (off). Pins driven in one run are never neighbours.
KINDS = {"msb": ("o1_15", "o2_20"), "lsb1": ("o1_31", "o2_34"), "lsb2": ("o1_32", "o2_32"), "lsb4": ("o1_33", "o2_33")}
AC_RUNS = (("o1_15", "o2_20", "o1_31", "o2_34", "o1_32", "o2_33"), ("o2_32",), ("o1_33",))
KIND_OF = ["msb"] * MSB_CELLS + ["lsb1", "lsb2", "lsb4", "lsb1"]

DECK = """Lierz model: cell currents and pin admittances of bias and array, every cell to o1, every o pin at mid-swing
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
{ac}
shell python3 {cpu_time}
.endc
.end
"""


class BenchError(Exception):
    pass


def pins(prefix):
    return " ".join(f"{prefix}{j}" for j in range(CELLS))


def source(pin):
    return "v" + pin


def deck(header, netlist):
    gates = "\n".join(f"rsp{j} sp{j} 0 {R_GATE:g}\nrsn{j} sn{j} vdd {R_GATE:g}" for j in range(CELLS))
    outputs = "\n".join(f"vo1_{j} o1_{j} 0 dc {V_MID} ac 0\nvo2_{j} o2_{j} 0 dc {V_MID} ac 0" for j in range(CELLS))
    prints = "\n".join(f"print i(vo1_{j})" for j in range(CELLS))
    ac = []
    for run in AC_RUNS:
        ac += [f"alter @{source(pin)}[acmag] = 1" for pin in run]
        ac += [f"ac lin 1 {F_AC:g} {F_AC:g}"] + [f"print {source(pin)}#branch" for pin in run]
        ac += [f"alter @{source(pin)}[acmag] = 0" for pin in run]
    return DECK.format(header=header, netlist=netlist, sp=pins("sp"), sn=pins("sn"), o1=pins("o1_"), o2=pins("o2_"),
                       gates=gates, outputs=outputs, prints=prints, ac="\n".join(ac),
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
    """The 35 cell currents from one operating point, written to currents.txt, and the pin admittances."""
    if copies := shared_draws(netlist):
        raise BenchError(f"the netlist copies a device with m=, so its copies share one mismatch draw: {copies[0]}")
    path = folder / "model_op.sp"
    path.write_text(deck(header, netlist))
    with open(folder / "model_op.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "model_op.log").read_text(errors="replace")
    currents = log_currents(text, done.returncode)
    write_currents(folder / "currents.txt", currents)
    return folder / "currents.txt", log_admittances(text)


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


def log_admittances(text):
    """Each AC run's pin admittances, siemens."""
    try:
        found = switching.printed_admittances(text, r"v(o[12]_\d+)")
    except switching.SwitchingError as error:
        raise BenchError(str(error)) from None
    if missing := [pin for run in AC_RUNS for pin in run if pin not in found]:
        raise BenchError(f"the AC runs printed no current at {missing[0]}")
    return found


def cell_admittances(admittances):
    """Per cell, its kind's capacitance and conductance at a pin it is steered to (on) and away from (off)."""
    omega = 2 * math.pi * F_AC
    out = {"c_on": [], "c_off": [], "g_on": [], "g_off": []}
    for kind in KIND_OF:
        on, off = (admittances[pin] for pin in KINDS[kind])
        if not (on.imag > 0 and off.imag > 0):
            raise BenchError(f"a {kind} cell's pin admittance is not capacitive: on {on}, off {off}")
        out["c_on"].append(on.imag / omega)
        out["c_off"].append(off.imag / omega)
        out["g_on"].append(on.real)
        out["g_off"].append(off.real)
    return out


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


def parameters(currents, cells, fit, summary, node):
    """The model's parameter lines, 'name index index value'. A switch type's 50% crossing is its effective
    delay (fit, with the cell's skews at that edge and that way) plus half its new less old charge per
    ampere, so that the model's logistic edge with its charges has the measured effective delay."""
    lines = [f"current {j} 0 {float(current)!r}" for j, current in enumerate(currents)]
    for j in range(CELLS):
        for edge, way, history in switching.SWITCHES:
            k = switching.switch_index(edge, way, history)
            t50 = (fit["delay"][k] + fit["skew"][j][switching.EDGES.index(edge)]
                   + (fit["way"][j] if way == "up" else -fit["way"][j])
                   + (summary["kappa_new"][k] - summary["kappa_old"][k]) / 2)
            lines.append(f"delay {j} {k} {float(t50)!r}")
        lines.append(f"width {j} 0 {float(summary['cell_width'][j] / (2 * math.log(9)))!r}")
    for k in range(len(switching.SWITCHES)):
        lines += [f"kappa_new {k} 0 {float(summary['kappa_new'][k])!r}", f"kappa_old {k} 0 {float(summary['kappa_old'][k])!r}"]
    for k in range(4):
        lines += [f"hold_on {k} 0 {float(summary['hold_on'][k])!r}", f"hold_off {k} 0 {float(summary['hold_off'][k])!r}"]
    mid = fit["mid"]
    for edge in range(2):
        low, high = fit["shift"][edge]
        for n in range(32):
            value = low * (mid - max(n, 1)) / (mid - 1) if n < mid else high * (n - mid) / (MSB_CELLS - mid)
            lines.append(f"shift {edge} {n} {float(value)!r}")
    for name in ("c_on", "c_off", "g_on", "g_off"):
        lines += [f"{name} {j} 0 {float(value)!r}" for j, value in enumerate(cells[name])]
    for k in range(2):
        lines += [f"c_node {k} 0 {float(node['c'][k])!r}", f"g_node {k} 0 {float(node['g'][k])!r}"]
    lines.append(f"v_rest 0 0 {float(V_MID)!r}")
    return "\n".join(lines) + "\n"


def output_nodes(y_outp, y_outn, cells):
    """Each output node less the cells' pins: the switching run holds every cell on o2 at its start, so
    outp carries each cell's off admittance and outn its on admittance; the bench's 2 pF is added."""
    omega = 2 * math.pi * F_AC
    c = [y_outp.imag / omega - sum(cells["c_off"]), y_outn.imag / omega - sum(cells["c_on"])]
    g = [y_outp.real - sum(cells["g_off"]), y_outn.real - sum(cells["g_on"])]
    if not all(value > 0 for value in c + g):
        raise BenchError(f"an output node less its cells is not a load: C {c} F, G {g} S")
    return {"c": [value + C_BENCH for value in c], "g": g}


def compile_model(folder):
    program = folder / "lierz_model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "lierz_model_tb", "-o", str(program), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"the model did not compile: {(compiled.stderr or compiled.stdout).strip()}")
    return program


def run_model(program, arguments):
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    if done.returncode or re.search(r"(?m)^(FATAL|ERROR)|\$fatal", done.stdout + done.stderr):
        raise BenchError(f"the model run failed: {(done.stderr + done.stdout).strip()[-300:]}")
    return done.stdout


def model_levels(currents, folder, program=None):
    """Levels of every code from the real-number model in Icarus: data phase, zero phase in DRRZ and in NRZ."""
    program = program or compile_model(folder)
    params = folder / "currents.params"
    params.write_text("".join(f"current {j} 0 {current!r}\n" for j, current in enumerate(currents)))
    out = run_model(program, [f"+params={params}"])
    (folder / "levels.txt").write_text(out)
    levels = {int(code): tuple(map(float, phases))
              for code, *phases in re.findall(r"(?m)^level (\d+) (\S+) (\S+) (\S+)$", out)}
    if ("levels done" not in out or sorted(levels) != list(range(CODES))
            or not all(map(math.isfinite, sum(levels.values(), ())))):
        raise BenchError(f"the model run failed: {out.strip()[-300:]}")
    return [levels[code] for code in range(CODES)]


def stimulus(case):
    """The latch inputs of each cycle of a case, as the logic gives them (benches/lierz_ref.py), with the
    reset words before cycle 0."""
    cycles = lierz_ref.expect_case(str(case), RECORD_FIRST + CYCLES + 1)
    b, r = lierz_ref.data_word(127), lierz_ref.zero_word(lierz_ref.SEED)
    lines = [f"{b:09x} {r:09x}"]
    for c in cycles:
        # the reference leaves a register unknown until its first edge in reset: the reset word holds
        b, r = (b if c.b is None else c.b), (r if c.r is None else c.r)
        lines.append(f"{b:09x} {r:09x}")
    return "\n".join(lines) + "\n"


def model_tone(program, params, folder, mode):
    """The model's output through the tone of a case in one mode: its record file."""
    return play(program, params, folder, CASES[mode], f"model_{mode}")


def play(program, params, folder, case, name):
    """The model's output through a case: the record file NAME.dat."""
    read_params(params)
    path, record = folder / f"{name}.stim", folder / f"{name}.dat"
    path.write_text(stimulus(case))
    out = run_model(program, [f"+params={params}", f"+tone={path}", f"+record={record}"])
    if f"tone done {RECORD_FIRST + CYCLES + 1}" not in out:
        raise BenchError(f"the model's run of {case} did not play it: {out.strip()[-300:]}")
    return record


def tone_figures(record, mode):
    """SFDR, the fundamental, the largest spur that the model adds to its ideal pattern and the residual
    bins with the fit's delay taken out, of a record of the tone."""
    try:
        t, v = spectrum.read_wrdata(record)
    except SystemExit as error:
        raise BenchError(str(error)) from None
    return record_figures(t, v, FIRST_EDGE + RECORD_FIRST * PERIOD, FIRST_EDGE, CASES[mode], mode == "nrz")


def record_figures(t, v, t0, first_edge, case, nrz=False, tone=TONE, tone_codes=TONE_CODES):
    edges = t0 + np.arange(CYCLES * PER_CYCLE + 1) * (PERIOD / PER_CYCLE)
    try:
        x = spectrum.interval_means(t, v, edges)
        ratio, _, fundamental = spectrum.sfdr(x, CYCLES, tone)
        codes = spectrum.record_codes(str(case), t0, first_edge, PERIOD, CYCLES, str(tone_codes), nrz)
        hold = PERIOD if nrz else None
        added, _, _, _ = spectrum.added_spur(x, codes, PERIOD, PER_CYCLE, tone, hold)
        rest, delay, _ = spectrum.residual(x, codes, PERIOD, PER_CYCLE, tone, hold)
    except SystemExit as error:
        raise BenchError(str(error)) from None
    bins = np.arange(1, len(rest) + 1)
    rest = np.delete(rest * np.exp(2j * np.pi * bins * delay / (CYCLES * PERIOD)), tone - 1)
    return {"sfdr": ratio, "added": added, "fundamental": fundamental, "rest": rest}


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


def static_figures(currents, folder, program=None):
    levels = [data for data, _, _ in model_levels(currents, folder, program)]
    inl, dnl = linearity(levels)
    return {"inl_lsb": inl, "dnl_lsb": dnl, "unit_sigma_pct": unit_sigma_pct(currents),
            "unit_current_ua": 1e6 * sum(currents) / CODES}


def dynamic_figures(program, params, folder):
    drrz = tone_figures(model_tone(program, params, folder, "drrz"), "drrz")
    nrz = tone_figures(model_tone(program, params, folder, "nrz"), "nrz")
    return {"sfdr_dbc": drrz["sfdr"], "sfdr_nrz_dbc": nrz["sfdr"], "drrz_gain_db": drrz["sfdr"] - nrz["sfdr"],
            "added_spur_dbc": drrz["added"], "added_spur_nrz_dbc": nrz["added"], "fund_mv": 2e3 * drrz["fundamental"]}


PARAMETERS = ("current", "delay", "width", "kappa_new", "kappa_old", "hold_on", "hold_off", "shift", "c_on", "c_off",
              "g_on", "g_off", "c_node", "g_node", "v_rest")


def read_params(path):
    """Cell currents from a parameter file of lines 'name index index value', every name the model's and every
    value a number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no parameter file: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 4 or fields[0] not in PARAMETERS or not (fields[1].isdigit() and fields[2].isdigit()):
                raise ValueError
            value = float(fields[3])
        except ValueError:
            raise BenchError(f"{path}:{number}: not 'name index index value': {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {fields[3]} is not a number")
        if fields[0] == "current":
            found[int(fields[1])] = value
    if sorted(found) != list(range(CELLS)):
        raise BenchError(f"{path}: want a current line for each of {CELLS} cells")
    return [found[j] for j in range(CELLS)]


def measure(folder, header, netlist):
    """Every block run of one corner and sample, and the model's parameter file from them."""
    currents_path, admittances = simulate(folder, header, netlist)
    currents = read_currents(currents_path)
    cells = cell_admittances(admittances)
    text = switching.simulate(folder, header, netlist)
    y_outp, y_outn = switching.log_admittances(text)
    t, i1, i2 = switching.read_record(folder / "switching.dat")
    events = switching.measure(t, i1, i2)
    fit = switching.fit(events)
    summary = switching.summary(events)
    params = folder / "model.params"
    params.write_text(parameters(currents, cells, fit, summary, output_nodes(y_outp, y_outn, cells)))
    msb_skew = np.concatenate([fit["skew"][:MSB_CELLS] + fit["way"][:MSB_CELLS, None],
                               fit["skew"][:MSB_CELLS] - fit["way"][:MSB_CELLS, None]])
    extra = {"skew_ps": 1e12 * float(np.max(msb_skew) - np.min(msb_skew)),
             "history_ps": 1e12 * float(np.mean(fit["delay"][1::2] - fit["delay"][0::2])),
             "switching_fit_ps": 1e12 * fit["rms"],
             "c_on_ff": 1e15 * cells["c_on"][0], "c_off_ff": 1e15 * cells["c_off"][0]}
    return currents, params, extra


def main(argv):
    parser = argparse.ArgumentParser(description="Block runs of one corner and sample, then the real-number "
                                     "model: endpoint INL and DNL over all codes, and the tone in DRRZ and NRZ.")
    parser.add_argument("--currents", type=Path, help="take the cell currents from this file, simulate nothing and "
                        "give the static figures alone")
    parser.add_argument("--params", type=Path, help="take the model's whole parameter file and simulate nothing")
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--records", type=Path, help="copy the model's records of the tone (model_drrz.dat, "
                        "model_nrz.dat) into this folder")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise BenchError("no run folder: give --dir, or let signoff set SIGNOFF_DIR")
        folder = Path(folder).resolve()
        if args.currents and args.params:
            raise BenchError("give --currents or --params, not both")
        program = compile_model(folder)
        extra = {}
        if args.currents:
            values = static_figures(read_currents(args.currents), folder, program)
        else:
            if args.params:
                params = args.params.resolve()
                currents = read_params(params)
            else:
                header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
                if not header or not netlist:
                    raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: signoff runs this bench")
                currents, params, extra = measure(folder, header, netlist)
            values = static_figures(currents, folder, program)
            values.update(dynamic_figures(program, params, folder))
            if args.records:
                args.records.mkdir(parents=True, exist_ok=True)
                for mode in CASES:
                    shutil.copy(folder / f"model_{mode}.dat", args.records / f"model_{mode}.dat")
    except (BenchError, switching.SwitchingError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in {**values, **extra}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
