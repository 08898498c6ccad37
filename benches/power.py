#!/usr/bin/env python3
"""The power bench: supply power at 250 MS/s, DRRZ on, the 60.55 MHz tone, analog blocks and logic on
transistors (the architecture, section Benches), as two ngspice runs whose powers add.

Why two runs: with the logic as the kit's transistor-level cells (about 3,000 devices) in the same deck as
the DAC (about 1,500), ngspice's subcircuit expansion alone took almost 8 minutes (it grows with the square
of the device count: 37 s for the DAC alone, 190 s for the logic alone) and every edge of either part held
the other to its fine time steps; the whole ran past 25 minutes. The two parts share nothing but the clock
and the logic's outputs, so each run holds one part on transistors, on its own counted rail, and drives the
other's side as it is: benches/power_dac.sp (the DAC, the logic co-simulated) and benches/power_logic.sp
(the logic as cells, its clock from the DAC's clock buffer, its outputs into the latch inputs' load). Both
run the same case over the same 32 cycles.

signoff runs this command at each corner of the row with SIGNOFF_HEADER (models, temperature, parameters)
and SIGNOFF_NETLIST (the DAC's blocks), in SIGNOFF_DIR. It writes each run's deck there with those two
included and $ROOT replaced, links the co-simulation programs into the folder (ngspice lower-cases paths in
a .model line), runs both decks side by side, one ngspice thread each, and prints p_dac_mw, p_logic_mw
and their sum p_mw. It exits non-zero when either run fails or prints no power.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RUNS = {"dac": "power_dac.sp", "logic": "power_logic.sp"}


def fail(message):
    print(f"power.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        fail(f"{missing} is not set: signoff runs this command")
    if not KIT_CELLS.is_file():
        fail(f"{KIT_CELLS} is missing")
    # The co-simulation include, with its programs linked into the run folder under their own names.
    include = (ROOT / "benches/logic.inc").read_text()
    for program in sorted(set(re.findall(r"\$ROOT/build/logic/(\S+?\.vvp)", include))):
        target, link = ROOT / "build/logic" / program, folder / program
        if not target.is_file():
            fail(f"{target} is missing: run make first")
        if not link.exists():
            link.symlink_to(target)
    (folder / "logic.inc").write_text(include.replace("$ROOT/build/logic/", ""))
    runs = {}
    for name, deck in RUNS.items():
        text = (ROOT / "benches" / deck).read_text().replace("$ROOT", str(ROOT))
        title, body = text.split("\n", 1)
        lines = [title, f".include {header}", f".include {netlist}", f".include {KIT_CELLS}", body]
        (folder / deck).write_text("\n".join(lines))
        log = open(folder / f"{name}.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)
    values = {}
    for name, (process, log) in runs.items():
        process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        print(f"-- {name} run: ngspice exit {process.returncode}, log {name}.log")
        bad = [line for line in text.split("\n") if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|aborted", line)]
        if process.returncode or bad:
            fail(f"the {name} run failed: {bad[0] if bad else 'exit ' + str(process.returncode)}")
        found = re.findall(rf"^p_{name}_mw = (\S+)", text, re.M)
        if len(found) != 1:
            fail(f"the {name} run printed no p_{name}_mw")
        values[name] = float(found[0])
    print(f"p_dac_mw = {values['dac']:.4f}")
    print(f"p_logic_mw = {values['logic']:.4f}")
    print(f"p_mw = {values['dac'] + values['logic']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
