#!/usr/bin/env python3
import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = 35
MSB_CELLS = 31
PERIOD = 4e-9
FIRST_EDGE = 2.0037e-9
# b and r change this long after the clock pin's edge that launches them, as the logic's outputs reach the
# latches in the sfdr deck (tdl = 0.45 ns), over 50 ps edges through about a kit buf_2's 500 ohm
INPUT_DELAY = 0.72e-9
INPUT_EDGE = 50e-12
R_DRIVE = 500.0
V_OUT = 0.125
# event window: from just before the edge to just before the next one
BEFORE = 0.2e-9
AFTER = 1.75e-9
F_AC = 60.55e6

# Cell states (1: current to o1) in phases D0 Z0 D1 Z1 ...: phase p starts at the clock pin's rising edge
# for even p and at its falling edge for odd p. The latch takes b in the data phases and r in the zero
# phases, so b carries the states of even phases and r those of odd ones.
#   p0, p1  every cell on o2
#   p2, p3  cell 15 alone up and down (one cell switching)
#   p4, p5  every cell up and down (all 31 MSB cells switching)
#   p6..p11 a pattern of six phases a cell, chosen so that each kind of event below occurs at least ten
#           times at each clock edge among the MSB cells, with 12 to 23 of them switching at an edge, and
#           so that each cell also switches down at a rising edge or up at a falling one
FREE = ("010010 011011 000101 001001 101100 010011 110010 000110 010110 110111 100110 011010 000101 100111 "
        "001001 110110 101101 011010 100110 010010 101100 010010 100110 011010 110101 110010 010010 000111 "
        "001101 010100 011101 001101 010110 100110 011010").split()
PHASES = 12
ALONE = 15

# The latch's delay depends on its input's value at the latch's previous transparent edge: the inner
# nodes of its clocked stacks hold that value's charge. An event is named by the states before the last
# edge, before this edge and after it.
EVENTS = {(0, 0, 1): ("up", "fresh"), (1, 0, 1): ("up", "stale"), (1, 1, 0): ("dn", "fresh"),
          (0, 1, 0): ("dn", "stale"), (1, 0, 0): ("hold", 0), (0, 1, 1): ("hold", 1)}
EDGES = ("R", "F")
SWITCHES = [(edge, way, history) for edge in EDGES for way in ("up", "dn") for history in ("stale", "fresh")]


class SwitchingError(Exception):
    pass


def states():
    """states[j][p]: cell j's state in phase p."""
    table = []
    for j in range(CELLS):
        lead = [0, 0, int(j == ALONE), 0, 1, 0]
        table.append(lead + [int(bit) for bit in FREE[j]])
    return table


def edge_time(p):
    """The clock pin's edge that starts phase p (its source's corner; the 100 ps ramp follows)."""
    return FIRST_EDGE + (p // 2) * PERIOD + (p % 2) * PERIOD / 2


def events(table=None):
    """Every event from phase 2 on: (phase, cell, kind, way or held state, history or None, MSB cells switching)."""
    table = table or states()
    out = []
    for p in range(2, PHASES):
        switching = sum(table[j][p] != table[j][p - 1] for j in range(MSB_CELLS))
        for j in range(CELLS):
            kind = EVENTS.get(tuple(table[j][p - 2:p + 1]))
            if kind:
                out.append((p, j, kind[0], kind[1], switching))
    return out


def drive(values, phases):
    """PWL of an input that takes values[p] (0 or 1) in each phase p of phases, changing INPUT_DELAY after
    the edge before phase p."""
    level = ("0", "{vdd}")
    points = [f"0 {level[values[phases[0]]]}"]
    for p in phases[1:]:
        if values[p] != values[p - 2]:
            at = edge_time(p - 1) + INPUT_DELAY
            points += [f"{at:.6g} {level[values[p - 2]]}", f"{at + INPUT_EDGE:.6g} {level[values[p]]}"]
    return " ".join(points)


DECK = """Lierz model: switching of latches and cells, the outputs held at {v_out} V
.include {header}
.include {netlist}
.include {root}/spice/lierz_dac.spice

vsup vdd 0 {{vdd}}
vref_s vref_0 0 {{vref}}
rref vref_0 vref 1k
cref vref 0 10p
vclk clk_s 0 pulse(0 {{vdd}} {first_edge:.6g} 100p 100p 1.9n {period:.6g})
rclk clk_s clk 50
cckl ckl 0 100f

* the outputs held at mid-swing, so that each cell's o1 and o2 wires carry its own current
vop outp 0 dc {v_out} ac 0
von outn 0 dc {v_out} ac 0

{inputs}

xdac vdd 0 vref clk {b} {r} ckl outp outn lierz_dac

* a 200 ps largest step between edges: 10% less CPU time, fitted delays within 0.25 ps of 50 ps steps
.option method=gear
.save vop#branch von#branch {saves}
.control
set num_threads=1
set numdgt=12
alter @vop[acmag] = 1
ac lin 1 {f_ac} {f_ac}
print vop#branch
alter @vop[acmag] = 0
alter @von[acmag] = 1
ac lin 1 {f_ac} {f_ac}
print von#branch
alter @von[acmag] = 0
tran 50p {stop:.6g} 0 200p
set wr_singlescale
wrdata switching.dat {saves}
shell python3 {root}/benches/cpu_time.py
.endc
.end
"""


def deck(header, netlist):
    table = states()
    inputs = []
    for j in range(CELLS):
        inputs += [f"vdb{j} bs{j} 0 pwl({drive(table[j], list(range(0, PHASES, 2)))})",
                   f"rb{j} bs{j} b{j} {R_DRIVE:g}",
                   f"vdr{j} rs{j} 0 pwl({drive(table[j], list(range(1, PHASES, 2)))})",
                   f"rr{j} rs{j} r{j} {R_DRIVE:g}"]
    saves = " ".join(f"@r.xdac.ro1_{j}[i] @r.xdac.ro2_{j}[i]" for j in range(CELLS))
    return DECK.format(header=header, netlist=netlist, root=ROOT, v_out=V_OUT, first_edge=FIRST_EDGE,
                       period=PERIOD, inputs="\n".join(inputs), b=" ".join(f"b{j}" for j in range(CELLS)),
                       r=" ".join(f"r{j}" for j in range(CELLS)), saves=saves, f_ac=F_AC,
                       stop=edge_time(PHASES - 1) + AFTER + 0.05e-9)


def simulate(folder, header, netlist):
    """Run the deck in folder; returns the log's text."""
    path = folder / "switching.sp"
    path.write_text(deck(header, netlist))
    with open(folder / "switching.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "switching.log").read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|aborted|Timestep too small|singular matrix", line)]
    if done.returncode or bad:
        raise SwitchingError(f"the switching run failed: {bad[0] if bad else 'ngspice exit ' + str(done.returncode)}")
    return text


def printed_admittances(text, names):
    """Admittances, siemens, from the prints of AC runs with 1 V on the sources whose names match names (a
    regular expression with one group, the key): the source delivers what its node draws, Y = -I / V."""
    found = {}
    for name, real, imag in re.findall(rf"(?m)^{names}#branch\s*=\s*(\S+?)\s*,\s*(\S+)\s*$", text):
        try:
            found[name] = -complex(float(real), float(imag))
        except ValueError:
            raise SwitchingError(f"the admittance at {name} is not a number: {real}, {imag}") from None
    return found


def log_admittances(text):
    """The output node's admittance at each output, from the two AC prints (vop, then von)."""
    found = printed_admittances(text, r"(vo[pn])")
    if set(found) != {"vop", "von"}:
        raise SwitchingError(f"the switching run printed no AC current for {sorted({'vop', 'von'} - set(found))}")
    return found["vop"], found["von"]


def read_record(path):
    """Time and the o1 and o2 wire currents of every cell (arrays of time by cell)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SwitchingError(f"{path}: {error}") from None
    if data.shape[0] < 100 or data.shape[1] != 2 * CELLS + 1:
        raise SwitchingError(f"{path}: want time and {2 * CELLS} currents, found {data.shape[1]} columns, "
                             f"{data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise SwitchingError(f"{path} holds a value that is not a number")
    data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
    if data[-1, 0] < edge_time(PHASES - 1) + AFTER:
        raise SwitchingError(f"{path} ends at {data[-1, 0]:.4g} s, before its last event's window")
    return data[:, 0], data[:, 1::2], data[:, 2::2]


def integral(t, y, a, b):
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.interp(tt, t, y)
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def crossing(t, y, level, a, b):
    """First upward crossing of level in [a, b]."""
    inside = np.nonzero((t >= a) & (t <= b))[0]
    above = inside[y[inside] >= level]
    if not len(above) or above[0] == inside[0]:
        return None
    k = above[0]
    return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])


def measure(t, i1, i2, table=None):
    """Each event of the record: its cell's current, the new side's 50% crossing less the edge (t50),
    the charge on the new and old side against a step at t50 (switching) or against the steady current
    (a held cell), the 10-90% time of the new side, and the effective delay t50 less the differential
    charge over twice the current."""
    table = table or states()
    steady = i1[0] + i2[0]
    out = []
    for p, j, kind, how, count in events(table):
        te = edge_time(p)
        a, b = te - BEFORE, te + AFTER
        current = steady[j]
        if not current > 0:
            raise SwitchingError(f"cell {j} carries {current:.4g} A at the start of the switching run")
        side = table[j][p]
        on, off = (i1[:, j], i2[:, j]) if side else (i2[:, j], i1[:, j])
        event = {"phase": p, "cell": j, "edge": EDGES[p % 2], "kind": kind, "how": how, "count": count,
                 "current": current}
        if kind == "hold":
            event["q_on"] = integral(t, on, a, b) - current * (b - a)
            event["q_off"] = integral(t, off, a, b)
        else:
            marks = [crossing(t, on, share * current, a, b) for share in (0.1, 0.5, 0.9)]
            if None in marks:
                raise SwitchingError(f"cell {j} does not switch at phase {p}: its new side never reaches 90%")
            t10, t50, t90 = marks
            event.update(t50=t50 - te, width=t90 - t10,
                         q_new=integral(t, on, a, b) - current * (b - t50),
                         q_old=integral(t, off, a, b) - current * (t50 - a))
            event["delay"] = event["t50"] - (event["q_new"] - event["q_old"]) / (2 * current)
        out.append(event)
    return out


def switch_index(edge, way, history):
    return 4 * EDGES.index(edge) + 2 * (way == "dn") + (history == "fresh")


def fit(measured, mid=16):
    """Effective delay of each switching event as its type's mean, plus the cell's skew at that clock edge
    and its skew of a switch up against one down (each summing to zero over the MSB cells), plus a shift
    with the MSB cells switching at the edge, piecewise linear through 1, mid and 31 and zero at mid.
    Least squares over every switching event."""
    switches = [e for e in measured if e["kind"] != "hold"]
    types = len(SWITCHES)
    skews = types
    ways = skews + 2 * CELLS
    shifts = ways + CELLS
    unknowns = shifts + 4
    rows, values = [], []
    for e in switches:
        row = np.zeros(unknowns)
        row[switch_index(e["edge"], e["kind"], e["how"])] = 1
        edge = EDGES.index(e["edge"])
        row[skews + 2 * e["cell"] + edge] = 1
        row[ways + e["cell"]] = 1 if e["kind"] == "up" else -1
        n = e["count"]
        if n < mid:
            row[shifts + 2 * edge] = (mid - n) / (mid - 1)
        else:
            row[shifts + 2 * edge + 1] = (n - mid) / (MSB_CELLS - mid)
        rows.append(row)
        values.append(e["delay"])
    gauges = [[skews + 2 * j + edge for j in range(MSB_CELLS)] for edge in range(2)]
    gauges.append([ways + j for j in range(MSB_CELLS)])
    for columns in gauges:
        row = np.zeros(unknowns)
        row[columns] = 1
        rows.append(row)
        values.append(0.0)
    matrix, values = np.array(rows), np.array(values)
    if np.linalg.matrix_rank(matrix) < unknowns:
        raise SwitchingError("the switching run's events do not determine every type, skew and shift")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = (values - matrix @ solution)[:len(switches)]
    return {"delay": solution[:types], "skew": solution[skews:ways].reshape(CELLS, 2),
            "way": solution[ways:shifts], "shift": solution[shifts:].reshape(2, 2), "mid": mid,
            "rms": float(np.sqrt(np.mean(residual ** 2)))}


def summary(measured):
    """Per switching type (MSB cells): the new and old sides' charge per ampere of cell current (seconds)
    and the 10-90% time; per cell, its own mean 10-90% time; per clock edge and held state, the on and off
    sides' charge per ampere of a held cell whose input changed."""
    def mean(values, what):
        if not values:
            raise SwitchingError(f"the switching run has no event for {what}")
        return float(np.mean(values))
    msb = [e for e in measured if e["cell"] < MSB_CELLS]
    out = {"kappa_new": [], "kappa_old": [], "width": []}
    for edge, way, history in SWITCHES:
        chosen = [e for e in msb if (e["edge"], e["kind"], e["how"]) == (edge, way, history)]
        what = f"an MSB cell switching {way} at {edge} with a {history} input"
        out["kappa_new"].append(mean([e["q_new"] / e["current"] for e in chosen], what))
        out["kappa_old"].append(mean([e["q_old"] / e["current"] for e in chosen], what))
        out["width"].append(mean([e["width"] for e in chosen], what))
    out["cell_width"] = [mean([e["width"] for e in measured if e["cell"] == j and e["kind"] != "hold"],
                              f"cell {j} switching") for j in range(CELLS)]
    out["hold_on"], out["hold_off"] = [], []
    for edge in EDGES:
        for held in (0, 1):
            chosen = [e for e in msb if e["kind"] == "hold" and e["edge"] == edge and e["how"] == held]
            what = f"a held MSB cell with its input changed at {edge}, state {held}"
            out["hold_on"].append(mean([e["q_on"] / e["current"] for e in chosen], what))
            out["hold_off"].append(mean([e["q_off"] / e["current"] for e in chosen], what))
    return out
