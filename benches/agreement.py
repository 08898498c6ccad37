#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import spectrum  # noqa: E402
import switching  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DECK = ROOT / "benches/sfdr.sp"
CASE = ROOT / "tests/cases/sfdr.txt"
# the sfdr deck's record: its post's --t0, cycle 13 of its clock pin, whose first edge is at 2.0037 ns
T0 = 54.0037e-9
FIRST_EDGE = 2.0037e-9


class AgreementError(Exception):
    pass


def write_circuit(folder, header, netlist):
    """The sfdr deck in its own folder, with the blocks of this run and the co-simulation programs linked in
    under their own names (ngspice lower-cases paths in a .model line)."""
    if not KIT_CELLS.is_file():
        raise AgreementError(f"{KIT_CELLS} is missing")
    run = folder / "circuit"
    run.mkdir(exist_ok=True)
    include = (ROOT / "benches/logic.inc").read_text()
    for program in sorted(set(re.findall(r"\$ROOT/build/logic/(\S+?\.vvp)", include))):
        target, link = ROOT / "build/logic" / program, run / program
        if not target.is_file():
            raise AgreementError(f"{target} is missing: run make first")
        if not link.exists():
            link.symlink_to(target)
    (run / "logic.inc").write_text(include.replace("$ROOT/build/logic/", ""))
    title, body = DECK.read_text().split("\n", 1)
    for line in (".include ../spice/lierz_dac.spice", ".include logic.inc"):
        if len(re.findall(rf"(?m)^{re.escape(line)}$", body)) != 1:
            raise AgreementError(f"{DECK} should hold the line '{line}' once")
    body = body.replace(".include ../spice/lierz_dac.spice", f".include {ROOT}/spice/lierz_dac.spice")
    body = body.replace("$ROOT", str(ROOT))
    (run / "sfdr.sp").write_text("\n".join([title, f".include {header}", f".include {netlist}",
                                             f".include {KIT_CELLS}", body]))
    return run


def circuit_figures(run):
    """SFDR and added spur of the circuit's record, as the sfdr deck's post reads them."""
    try:
        t, v = spectrum.read_wrdata(run / "sfdr.dat")
    except SystemExit as error:
        raise AgreementError(str(error)) from None
    return model.record_figures(t, v, T0, FIRST_EDGE, CASE)


def check_log(path, name):
    text = path.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|aborted", line)]
    if bad:
        raise AgreementError(f"the {name} failed: {bad[0]}")


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not folder or not header or not netlist:
            raise AgreementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: signoff runs this bench")
        folder = Path(folder).resolve()
        run = write_circuit(folder, header, netlist)

        # the transistors and the model side by side, one ngspice each
        with open(run / "sfdr.log", "w") as log:
            circuit = subprocess.Popen(["ngspice", "-b", "sfdr.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
            try:
                side = folder / "model"
                side.mkdir(exist_ok=True)
                program = model.compile_model(side)
                _, params, _ = model.measure(side, header, netlist)
                ours = model.tone_figures(model.model_tone(program, params, side, "drrz"), "drrz")
            finally:
                circuit.wait()
        if circuit.returncode:
            raise AgreementError(f"the sfdr deck failed: ngspice exit {circuit.returncode}, log circuit/sfdr.log")
        check_log(run / "sfdr.log", "sfdr deck")
        theirs = circuit_figures(run)
    except (AgreementError, model.BenchError, switching.SwitchingError, OSError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures(ours, theirs).items():
        print(f"{name} = {value:.4f}")
    return 0


def figures(ours, theirs):
    """The model against the circuit: SFDR, the added spur, and how closely the spurs that each adds to its
    pattern match bin by bin (the magnitude of their normalised inner product, 1 for the same spurs)."""
    a, b = ours["rest"], theirs["rest"]
    return {"sfdr_model_dbc": ours["sfdr"], "sfdr_circuit_dbc": theirs["sfdr"],
            "model_error_db": abs(ours["sfdr"] - theirs["sfdr"]),
            "added_spur_model_dbc": ours["added"], "added_spur_circuit_dbc": theirs["added"],
            "added_spur_error_db": abs(ours["added"] - theirs["added"]),
            "added_spur_match": float(abs(np.vdot(a, b)) / (np.linalg.norm(a) * np.linalg.norm(b)))}


if __name__ == "__main__":
    sys.exit(main())
