#!/usr/bin/env python3
import argparse
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TONES = range(1, 64)
FS_MHZ = 250.0


class SweepError(Exception):
    pass


def figures_of(log):
    """The 'name = number' lines of a run's log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise SweepError(f"no run log: {error}") from None
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def samples(folder):
    """Figures and data-phase levels of every mismatch sample of a run of the model bench at tt."""
    runs = sorted(Path(folder).glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise SweepError(f"{folder} holds no sample's run")
    out = []
    for run in runs:
        values = figures_of(run / "command.log")
        text = (run / "levels.txt").read_text() if (run / "levels.txt").is_file() else ""
        levels = {int(code): float(data) for code, data in re.findall(r"(?m)^level (\d+) (\S+) \S+ \S+$", text)}
        missing = [name for name in ("inl_lsb", "dnl_lsb", "sfdr_dbc", "added_spur_dbc") if name not in values]
        if missing or sorted(levels) != list(range(model.CODES)):
            out.append({"sample": run.name, "failed": f"no {missing[0] if missing else 'levels'} in {run}"})
            continue
        out.append({"sample": run.name, "figures": values, "levels": [levels[code] for code in range(model.CODES)]})
    return out


def inl_dnl(levels):
    lsb = (levels[-1] - levels[0]) / (model.CODES - 1)
    inl = [(level - levels[0]) / lsb - code for code, level in enumerate(levels)]
    dnl = [(levels[code] - levels[code - 1]) / lsb - 1 for code in range(1, model.CODES)]
    return np.array(inl), np.array(dnl)


def tone_case(folder, cycles, mode):
    """The codes of a tone of this many cycles in 128 samples (tests/cases/make_sine.py) and a case that
    plays them as the sfdr case does: reset, then the tone twice."""
    codes = folder / f"sine_{cycles}of128.txt"
    text = subprocess.run([sys.executable, str(ROOT / "tests/cases/make_sine.py"), str(cycles)],
                          capture_output=True, text=True, check=True).stdout
    codes.write_text(text)
    tone = [line for line in text.splitlines() if line and not line.startswith("//")]
    flag = 1 if mode == "drrz" else 0
    case = folder / f"case_{cycles}_{mode}.txt"
    case.write_text(f"// tone of {cycles} cycles in 128 samples, {mode}\n"
                    + f"127 {flag} 0\n" * 2 + "".join(f"{code} {flag} 1\n" for code in tone * 2))
    return codes, case


def tone_sweep(params, folder):
    program = model.compile_model(folder)
    rows = []
    for cycles in TONES:
        row = {"cycles": cycles}
        for mode in ("drrz", "nrz"):
            try:
                codes, case = tone_case(folder, cycles, mode)
                record = model.play(program, params, folder, case, f"tone_{cycles}_{mode}")
                t, v = spectrum.read_wrdata(record)
                result = model.record_figures(t, v, model.FIRST_EDGE + model.RECORD_FIRST * model.PERIOD,
                                              model.FIRST_EDGE, case, mode == "nrz", cycles, codes)
                row[mode] = (result["sfdr"], result["added"])
                record.unlink()
            except (model.BenchError, SystemExit, subprocess.CalledProcessError) as error:
                row[mode] = None
                row.setdefault("failed", []).append(f"{mode}: {error}")
        rows.append(row)
    return rows


def plot_sweep(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for mode, color in (("drrz", "C0"), ("nrz", "C1")):
        good = [row for row in rows if row.get(mode)]
        freq = [row["cycles"] * FS_MHZ / 128 for row in good]
        ax.plot(freq, [row[mode][0] for row in good], color=color, lw=1.2, label=f"SFDR, {mode.upper()}")
        ax.plot(freq, [-row[mode][1] for row in good], color=color, lw=1.0, ls="--",
                label=f"added spur below carrier, {mode.upper()}")
    ax.axhline(48, color="r", lw=0.8, ls=":", label="limit 48 dBc")
    ax.set_xlim(0, FS_MHZ / 2)
    ax.set_xlabel("tone frequency (MHz), 250 MS/s")
    ax.set_ylabel("dBc")
    ax.set_title("Lierz model at tt: SFDR and the added spur against frequency", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def plot_linearity(worst, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    inl, dnl = inl_dnl(worst["levels"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True)
    top.plot(range(model.CODES), inl, lw=1)
    top.set_ylabel("INL (LSB)")
    top.set_title(f"Lierz model at tt, {worst['sample'].replace('_', ' ')}: the worst INL of the run", fontsize=9)
    bottom.plot(range(1, model.CODES), dnl, lw=1, color="C1")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def plot_spectra(nominal, doc):
    for mode in ("drrz", "nrz"):
        case = model.CASES[mode]
        command = [sys.executable, str(ROOT / "benches/spectrum.py"), str(nominal / f"model_{mode}.dat"),
                   "--t0", f"{model.FIRST_EDGE + model.RECORD_FIRST * model.PERIOD:.6g}",
                   "--first-edge", f"{model.FIRST_EDGE:.6g}", "--case", str(case),
                   "--png", str(doc / f"model_spectrum_{mode}.png"),
                   "--title", f"Lierz model, 60.55 MHz at 250 MS/s, {mode.upper()}, tt"]
        if mode == "nrz":
            command.append("--nrz")
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode:
            raise SweepError(f"spectrum.py failed on the {mode} record: {done.stderr.strip()}")


def run_note():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    commit = head.stdout.strip() or "unknown"
    return commit + (" with uncommitted changes" if dirty.stdout.strip() else "")


def cpu_minutes(folder):
    total = 0.0
    for log in Path(folder).rglob("*.log"):
        total += sum(float(value) for value in re.findall(r"ngspice cpu time: (\S+) s", log.read_text(errors="replace")))
    return total / 60


def record(nominal, runs, rows, out, sample_folder):
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    nom = figures_of(nominal / "command.log")
    good = [run for run in runs if "figures" in run]
    lines = ["# Model records", "",
             f"Made by `make sweep` on commit {run_note()}, {now}, at tt: the model bench through signoff "
             f"(`signoff sim signoff/lierz.toml model --corner tt`) once without mismatch and over {len(runs)} "
             "mismatch samples, then `benches/sweep.py` on the nominal run's parameters. Every figure comes "
             "from the real-number model, with its parameters from block runs of the extracted array and the "
             f"other blocks' schematics. ngspice CPU time of the sample runs: {cpu_minutes(sample_folder):.1f} "
             "minutes.", "",
             "## Nominal tt", "",
             "| figure | value |", "|---|---|"]
    for name in ("sfdr_dbc", "sfdr_nrz_dbc", "drrz_gain_db", "added_spur_dbc", "added_spur_nrz_dbc", "skew_ps",
                 "history_ps", "inl_lsb", "dnl_lsb"):
        if name in nom:
            lines.append(f"| {name} | {nom[name]:.4g} |")
    lines += ["", f"## Mismatch samples at tt ({len(good)} of {len(runs)} gave every figure)", "",
              "| figure | least | mean | greatest | limit |", "|---|---|---|---|---|"]
    limits = {"inl_lsb": "<= 0.5", "dnl_lsb": "<= 0.3", "sfdr_dbc": ">= 54 (stretch)",
              "drrz_gain_db": ">= 6 (stretch)", "unit_sigma_pct": "<= 1 (mean)"}
    for name in ("inl_lsb", "dnl_lsb", "unit_sigma_pct", "sfdr_dbc", "sfdr_nrz_dbc", "drrz_gain_db",
                 "added_spur_dbc", "added_spur_nrz_dbc", "skew_ps"):
        values = [run["figures"][name] for run in good if name in run["figures"]]
        if values:
            lines.append(f"| {name} | {min(values):.4g} | {np.mean(values):.4g} | {max(values):.4g} | "
                         f"{limits.get(name, '')} |")
    worst = max(good, key=lambda run: run["figures"]["inl_lsb"])
    lines += ["", f"The worst INL is {worst['figures']['inl_lsb']:.3f} LSB, {worst['sample'].replace('_', ' ')} "
              "(`doc/inl_dnl.png`).", "", "## Tones at tt, nominal", "",
              "Cycles in 128 samples, the codes of each by the sine case's rule; SFDR and the largest spur that "
              "the model adds to its ideal pattern (`doc/sfdr_sweep.png`).", "",
              "| cycles | MHz | SFDR DRRZ | SFDR NRZ | added DRRZ | added NRZ |", "|---|---|---|---|---|---|"]
    for row in rows:
        cells = [f"{row[mode][0]:.2f}" if row.get(mode) else "failed" for mode in ("drrz", "nrz")]
        added = [f"{row[mode][1]:.1f}" if row.get(mode) else "failed" for mode in ("drrz", "nrz")]
        lines.append(f"| {row['cycles']} | {row['cycles'] * FS_MHZ / 128:.2f} | {cells[0]} | {cells[1]} | "
                     f"{added[0]} | {added[1]} |")
    failures = [f"{run['sample']}: {run['failed']}" for run in runs if "failed" in run]
    failures += [f"tone of {row['cycles']} cycles: {message}" for row in rows for message in row.get("failed", [])]
    missed = [run["sample"] for run in good if run["figures"]["inl_lsb"] > 0.5 or run["figures"]["dnl_lsb"] > 0.3]
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["- no run failed"]
    if missed:
        lines.append(f"- INL or DNL past its limit in {', '.join(missed)}")
    gain = [run["figures"]["drrz_gain_db"] for run in good]
    sfdr = [run["figures"]["sfdr_dbc"] for run in good]
    if gain and min(gain) < 6:
        lines.append(f"- the stretch row drrz_gain (>= 6 dB) is missed in {sum(g < 6 for g in gain)} of {len(gain)} "
                     f"samples (from {min(gain):.2f} to {max(gain):.2f} dB)")
    if sfdr and min(sfdr) < 54:
        lines.append(f"- the stretch row sfdr_model (>= 54 dBc) is missed in {sum(s < 54 for s in sfdr)} samples")
    below = [row["cycles"] for row in rows if row.get("drrz") and row["drrz"][0] < 48]
    if below:
        lines.append(f"- DRRZ SFDR below 48 dBc at {len(below)} tones: cycles {', '.join(map(str, below))}")
    Path(out).write_text("\n".join(lines) + "\n")
    return worst


def main():
    parser = argparse.ArgumentParser(description="The model's records too long for CI: linearity over many "
                                     "samples, and tones from 1 to 63 cycles in 128 samples in DRRZ and NRZ.")
    parser.add_argument("--nominal", type=Path, required=True, help="run folder of the model bench at tt, no mismatch")
    parser.add_argument("--samples", type=Path, required=True, help="folder of the model bench's sample runs at tt")
    parser.add_argument("--work", type=Path, required=True, help="folder for the tone runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    try:
        params = args.nominal / "model.params"
        if not params.is_file():
            raise SweepError(f"{params} is missing: the nominal run did not measure the model's parameters")
        args.work.mkdir(parents=True, exist_ok=True)
        runs = samples(args.samples)
        if not any("figures" in run for run in runs):
            raise SweepError("no sample gave its figures")
        rows = tone_sweep(params, args.work)
        worst = record(args.nominal, runs, rows, args.doc / "model_records.md", args.samples)
        plot_sweep(rows, args.doc / "sfdr_sweep.png")
        plot_linearity(worst, args.doc / "inl_dnl.png")
        plot_spectra(args.nominal, args.doc)
    except (SweepError, model.BenchError, OSError) as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.doc / 'model_records.md'} and the plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
