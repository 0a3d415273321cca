#!/usr/bin/env python3
"""Time-step convergence of the whole-column decks: each case at the committed step and at 1 ns."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/goucol.toml"
FINE_STEP = "1e-9"
# ngspice's own truncation tolerance with XSPICE bridges, against the decks' 7, for a third run
FINE_TRTOL = 1
LSB_MV = 400 / 256

# bench, corner, deck parameters
CASES = [
    ("conversion", "tt", {"level": 0.5, "temp": 27}),
    ("conversion", "ss_cold", {"level": 0.1, "temp": -40}),
    ("conversion", "ff_hot", {"level": 0.9, "temp": 105}),
    ("test_mode", "tt", {"offset_mv": 20}),
    ("test_mode", "ss_cold", {"offset_mv": 20}),
    ("test_mode", "ss_cold", {"offset_mv": -20}),
    ("test_mode", "ff_hot", {"offset_mv": -20}),
    ("test_mode", "ff_hot", {"offset_mv": -10}),
    ("offset", "tt", {}),
    ("power", "tt", {}),
]

# the test-mode residue in mV of VINT: a tenth of its 50 mV margin from the comparator's threshold
RESIDUE_MV = 5.0

# allowed difference between the two steps, by figure; counts must not move
TOLERANCE = {
    "error_lsb": 0.25,
    "code": 0,
    "ones": 0,
    "delta_mv": 0.25 * LSB_MV,
    "signature": 0,
    "signature_offset": 0,
    "shift_counts": 0,
    "residue_mv": RESIDUE_MV,
    "residue_offset_mv": RESIDUE_MV,
    "column_mv": 0.25 * LSB_MV,
    "column_uw": None,
}
POWER_SHARE = 0.01


def case_name(bench, corner, parameters):
    words = [bench, corner] + [f"{name}_{value}" for name, value in parameters.items()]
    return "_".join(str(word) for word in words).replace("-", "m")


def figures(folder):
    """The figures that a run printed, from its post-processing log or, without one, from ngspice's log."""
    runs = [path for path in folder.glob("spec/*/*") if path.is_dir()]
    if len(runs) != 1:
        raise RuntimeError(f"{folder} holds {len(runs)} runs, not one")
    log = runs[0] / "post.log"
    if not log.exists():
        log = runs[0] / "run.log"
    values = {}
    for line in log.read_text(errors="replace").split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                pass
    if not values:
        raise RuntimeError(f"{log} holds no figures")
    return values


def stopped(folder):
    """ngspice's own reason when a run stopped early, as its log gives it."""
    for log in folder.glob("spec/*/*/run.log"):
        for line in log.read_text(errors="replace").split("\n"):
            if "Timestep too small" in line:
                return "ngspice: " + line[line.index("Timestep too small"):].strip()
    return None


def simulate(bench, corner, parameters, folder):
    # one nominal run each: the offset bench would otherwise run its mismatch samples
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "--samples", "0"]
    for name, value in parameters.items():
        command += ["--at", f"{name}={value}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout + done.stderr)
    return figures(folder)


def compare(name, coarse, fine, tight):
    """Rows of figure, committed, 1 ns and its verdict, and the run at trtol 1 where there is one.

    A run that stopped gives its reason in place of figures. Where the 1 ns run stopped, the run at
    1 ns and trtol 1, finer in both step and tolerance, judges in its place and the verdict says so;
    with neither, the verdict reads 'not run'."""
    if isinstance(coarse, str):
        return [(name, "run", None, None, None, f"failed: committed run, {coarse}", None, None)], []
    notes = [f"{name}, {which}: {result}" for which, result in (("1 ns", fine), ("1 ns at trtol 1", tight))
             if isinstance(result, str)]
    fine = fine if isinstance(fine, dict) else None
    tight = tight if isinstance(tight, dict) else None
    rows = []
    for figure, limit in TOLERANCE.items():
        if figure not in coarse:
            continue
        allowed = POWER_SHARE * abs(coarse[figure]) if limit is None else limit
        value = fine.get(figure) if fine else None
        other = tight.get(figure) if tight else None
        judge = value if fine else other
        if judge is None:
            verdict = "not run" if fine is None and tight is None else "missing"
        else:
            verdict = "same" if abs(judge - coarse[figure]) <= allowed + 1e-9 else "moved"
            if fine is None:
                verdict += " (trtol 1 judges)"
        difference = None if value is None else value - coarse[figure]
        rows.append((name, figure, coarse[figure], value, difference, verdict, other,
                     None if other is None else other - coarse[figure]))
    return rows, notes


def report(rows, notes, path):
    def number(value):
        return "" if value is None else f"{value:.4g}"

    lines = [
        "# Time-step convergence of the row decks",
        "",
        "Generated by `make convergence` (tools/convergence.py); do not edit by hand.",
        "Each case is simulated on the column (the integrator core extracted from its layout, every other",
        "block from its schematic) with the committed decks (at most 10 ns per step, 5 ns in test mode, with",
        "fine points forced after the release events) and again with a 1 ns maximum step everywhere, which",
        "judges the step.",
        f"Figures in LSB and mV may move by 0.25 LSB ({0.25 * LSB_MV:.3f} mV), the test-mode residue by {RESIDUE_MV:g} mV of VINT,",
        "counts not at all, power by 1 %. The decks with the sequencer run its XSPICE bridges at a truncation",
        f"tolerance of 7; the last two columns give a third run of those at 1 ns and a tolerance of {FINE_TRTOL},",
        "the one ngspice takes by itself with XSPICE bridges, and its difference from the committed deck.",
        "They show what the tolerance of 7 costs, and judge only where the 1 ns run stopped.",
        "",
        "| case | figure | committed | 1 ns | difference | verdict | 1 ns, trtol 1 | difference |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, figure, coarse, fine, difference, verdict, tight, tight_difference in rows:
        lines.append(f"| {name} | {figure} | {number(coarse)} | {number(fine)} | {number(difference)} | {verdict} | "
                     f"{number(tight)} | {number(tight_difference)} |")
    moved = [row for row in rows if not row[5].startswith("same")]
    lines += ["", f"{len(rows) - len(moved)} of {len(rows)} figures are the same within their tolerance."]
    if notes:
        lines += ["", "Runs that stopped:", ""] + [f"- {note}" for note in notes]
    path.write_text("\n".join(lines) + "\n")
    return moved


def uses_bridges(bench):
    return "row.inc" in (ROOT / "benches" / f"{bench}.sp").read_text()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/convergence")
    parser.add_argument("--report", default="doc/convergence.md")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(argv)
    out = (ROOT / options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    settings = {"committed": {}, "fine": {"max_step": FINE_STEP},
                "tight": {"max_step": FINE_STEP, "xspice_trtol": FINE_TRTOL}}
    jobs = [(index, kind) for index, case in enumerate(CASES) for kind in settings
            if kind != "tight" or uses_bridges(case[0])]

    def run(job):
        index, kind = job
        bench, corner, parameters = CASES[index]
        folder = out / case_name(bench, corner, parameters) / kind
        try:
            return simulate(bench, corner, {**parameters, **settings[kind]}, folder)
        except RuntimeError as error:
            return stopped(folder) or str(error)

    with ThreadPoolExecutor(options.jobs) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    rows, notes = [], []
    for index, case in enumerate(CASES):
        found = [results.get((index, kind)) for kind in settings]
        more_rows, more_notes = compare(case_name(*case), *found)
        rows += more_rows
        notes += more_notes
    moved = report(rows, notes, ROOT / options.report)
    for row in moved:
        print(f"{row[0]} {row[1]}: {row[2]} against {row[3]} ({row[5]})", file=sys.stderr)
    print(f"{len(rows) - len(moved)} of {len(rows)} figures converged; report in {options.report}")
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
