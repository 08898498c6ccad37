#!/usr/bin/env python3
"""Draws the datasheet's transistor plots from `signoff sim` run folders (make plots)."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lierz_ref  # noqa: E402
import wave  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def settling(run, png, title):
    os.environ["SIGNOFF_DIR"] = str(run)
    columns = ["v", "vbp", "vbc", "vs0", "vs15", "vs30", "i0", "i15", "i30"]
    t, w = wave.read("settling.dat", columns)
    v = w["v"]
    code = {c.n: c.data_code for c in lierz_ref.expect_case(str(ROOT / "tests/cases/settling.txt"))}
    rising = [n for n in sorted(code) if n > 0 and code[n - 1] == 0 and code[n] == 248]
    if len(rising) != 1:
        wave.fail(f"the settling case should step from 0 to 248 once; found {len(rising)}")
    n = rising[0]
    last = n
    while code.get(last + 1) == 248:
        last += 1
    held = wave.data_level(t, v, last)
    lsb = (held - wave.data_level(t, v, n - 1)) / 248
    t0 = wave.rise(n)
    inside = (t >= t0 - 0.5e-9) & (t <= t0 + 2.5e-9)
    fig, (full, zoom) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for ax in (full, zoom):
        ax.plot(1e9 * (t[inside] - t0), 1e3 * v[inside], lw=1.2)
        ax.axhspan(1e3 * (held - 0.5 * lsb), 1e3 * (held + 0.5 * lsb), color="g", alpha=0.25, label="±0.5 LSB")
        ax.axvline(1.2, color="r", lw=0.8, ls="--", label="limit 1.2 ns")
        ax.set_xlabel("time from the clock pin edge (ns)")
        ax.grid(alpha=0.3)
    full.set_ylabel("V(outp) − V(outn) (mV)")
    zoom.set_ylim(1e3 * (held - 4 * lsb), 1e3 * (held + 4 * lsb))
    zoom.set_xlim(0.3, 2.0)
    zoom.legend(fontsize=8, loc="lower right")
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(png)


def zout(run, png, title):
    """Reruns the zout deck of a run folder over frequency, with signoff's own start-up file and models."""
    deck = (run / "run.sp").read_text()
    head = deck.split(".control", 1)[0]
    sweep = head + "\n".join([
        ".control", "set num_threads=1", "save vo1_15#branch", "op", "ac dec 20 1e6 1e10",
        "let zk = 1/mag(vo1_15#branch)/1000", "set wr_singlescale", "wrdata zout_sweep.dat zk", ".endc", ".end", ""])
    folder = run
    (folder / "sweep.sp").write_text(sweep)
    init = run.parent.parent.parent / "spice"
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*Error", done.stdout + done.stderr):
        wave.fail(f"the sweep failed: see {folder / 'sweep.log'}")
    data = np.loadtxt(folder / "zout_sweep.dat", ndmin=2)
    f, z = data[:, 0], data[:, 1]
    at = float(np.exp(np.interp(np.log(60.55e6), np.log(f), np.log(z))))
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.loglog(f / 1e6, z, lw=1.2)
    ax.axhline(100, color="r", lw=0.8, ls="--", label="limit 100 kohm at 60.55 MHz")
    ax.plot([60.55], [at], "o", ms=4, label=f"{at:.0f} kohm at 60.55 MHz")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("|Z_o| (kohm)")
    ax.set_title(title, fontsize=10)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(png)


def nrz(run, png, title):
    """The sfdr deck with the tone in NRZ (tests/cases/sfdr_nrz.txt) on the blocks of a model run folder
    at the same corner: its header and netlist, and signoff's start-up file."""
    import agreement
    work = png.resolve().parent.parent / "build/plots/nrz"
    work.mkdir(parents=True, exist_ok=True)
    circuit = agreement.write_circuit(work, run / "header.spice", run / "cells.spice")
    program = ROOT / "build/logic/lierz_cosim_sfdr_nrz.vvp"
    if not program.is_file():
        wave.fail(f"{program} is missing: make {program.relative_to(ROOT)}")
    link = circuit / program.name
    if not link.exists():
        link.symlink_to(program)
    include = (circuit / "logic.inc").read_text()
    if include.count("lierz_cosim_sfdr.vvp") != 1:
        wave.fail("logic.inc should name lierz_cosim_sfdr.vvp once")
    (circuit / "logic.inc").write_text(include.replace("lierz_cosim_sfdr.vvp", program.name))
    init = run.parent.parent.parent / "spice"
    with open(circuit / "sfdr.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "sfdr.sp"], cwd=circuit, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    if done.returncode or re.search(r"(?m)^\s*(Error|Fatal)|Timestep too small", (circuit / "sfdr.log").read_text()):
        wave.fail(f"the NRZ run failed: see {circuit / 'sfdr.log'}")
    subprocess.run([sys.executable, str(ROOT / "benches/spectrum.py"), str(circuit / "sfdr.dat"), "--t0", "54.0037e-9",
                    "--nrz", "--case", str(ROOT / "tests/cases/sfdr_nrz.txt"), "--png", str(png), "--title", title],
                   check=True)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("plot", choices=["settling", "zout", "nrz"])
    parser.add_argument("run", type=Path, help="the run folder of the bench (for nrz, a model run at the corner)")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    {"settling": settling, "zout": zout, "nrz": nrz}[args.plot](args.run.resolve(), args.png, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
