#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossed corners and writes doc/corners.rst."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
BASE = "signoff/kuriq.toml"
LIMITS = "signoff/kuriq.limits.toml"
DOCUMENT = "doc/corners.rst"
LOCKED = ("tt", "ss_cold", "ff_hot")
WORKERS = 2


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: int
    passives: str = ""


CROSSINGS = (
    Crossing("ss_cold_high_supply", "ss", 1.98, 0, "high"),
    Crossing("ss_hot_low_supply", "ss", 1.62, 70, "high"),
    Crossing("ff_hot_low_supply", "ff", 1.62, 70, "low"),
    Crossing("ff_cold_high_supply", "ff", 1.98, 0, "low"),
    Crossing("ff_hot_slow_passives", "ff", 1.98, 70, "high"),
    Crossing("ss_cold_fast_passives", "ss", 1.62, 0, "low"),
    Crossing("sf_low_supply", "sf", 1.62, 27),
    Crossing("sf_high_supply", "sf", 1.98, 27),
    Crossing("fs_low_supply", "fs", 1.62, 27),
    Crossing("fs_high_supply", "fs", 1.98, 27),
)


@dataclass(frozen=True)
class Figure:
    name: str
    heading: str
    count: int = 1
    least: float | None = None
    most: float | None = None
    show: str = "worst"

    def limit(self):
        if self.least is not None:
            return f"at least {self.least:g}"
        if self.most is not None:
            return f"at most {self.most:g}"
        return ""

    def misses(self, value):
        if self.least is not None and value < self.least:
            return True
        # a lone upper limit is not met by a negative figure
        if self.most is not None and (value > self.most or value < 0):
            return True
        return False

    def worst(self, values):
        if self.least is not None:
            return min(values)
        return max(values)


@dataclass(frozen=True)
class Bench:
    name: str
    title: str
    about: str
    figures: tuple
    corners: tuple


CROSSED = tuple(crossing.name for crossing in CROSSINGS)

BENCHES = (
    Bench(
        "tia_loop", "TIA loop",
        "The TIA loop gain is taken with the photodiode and the mixer gates as load, at 0 and "
        "500 nA of background. The specification asks for a phase margin of at least 55 deg.",
        (Figure("phase_margin_deg", "Phase margin, 0 and 500 nA (deg)", 2, least=55, show="all"),
         Figure("crossover_mhz", "Crossover (MHz)", 2, show="range"),
         Figure("bandwidth_mhz", "Closed-loop bandwidth (MHz)", 2, show="range")),
        CROSSED),
    Bench(
        "loops", "Mixer-bias loop and memory write loops",
        "The loops testbench breaks the mixer-bias replica loop and the coarse and fine write "
        "loops of the in-phase memory. Every phase margin it prints must be at least 45 deg.",
        (Figure("phase_margin_deg", "Phase margin, mixer bias, coarse, fine (deg)", 3, least=45,
                show="all"),),
        CROSSED),
    Bench(
        "memory", "Core memory",
        "The memory testbench writes three currents on the sequence's timing and reads each back "
        "at VMID and VMID +/- 256 mV. The worst readback error must be at most 0.1 %. The stored "
        "currents, the write currents of M2 and M3 and the ceiling of X are shown as printed.",
        (Figure("error_pct", "Readback error (%)", 18, most=0.1),
         Figure("stored_na", "Stored, I and Q (nA)", 2, show="all"),
         Figure("m2_na", "M2 at write, I and Q (nA)", 2, show="all"),
         Figure("m3_na", "M3 at write, I and Q (nA)", 2, show="all"),
         Figure("x_ceiling_v", "Ceiling of X (V)", 1)),
        CROSSED),
    Bench(
        "powerdown", "Power-down current",
        "PD rises in the middle of an integration, and the settled analog supply current of the "
        "whole channel, bias clamp included, must be at most 100 nA. The testbench prints the "
        "current only once the last two 1 us windows agree within 2 nA.",
        (Figure("current_na", "Supply current (nA)", most=100),
         Figure("change_na", "Last window change (nA)")),
        CROSSED),
    Bench(
        "comparator", "Comparator",
        "The comparator testbench clocks the cell as the second conversion of the sequence does, "
        "with the mux and the precharge, and crosses the input with the 0.4 mV/ns ramp at VMID "
        "and at 0.45 and 1.15 V. The plan asks for a delay of at most 3 ns on that ramp, at most "
        "1 mV of hysteresis at the input, and a correct decision over 0.45 to 1.15 V. The "
        "hysteresis is taken from the two trip points of a 0.01 mV/ns ramp, so it also holds "
        "twice the delay times that slope. A decision reads 1 when CMPOUT is high 4 mV before the "
        "crossing and low 4 mV after it.",
        (Figure("delay_ns", "Delay at 0.8 V (ns)", most=3),
         Figure("delay_low_ns", "Delay at 0.45 V (ns)", most=3),
         Figure("delay_high_ns", "Delay at 1.15 V (ns)", most=3),
         Figure("hysteresis_mv", "Hysteresis (mV)", most=1),
         Figure("offset_mv", "Residual offset (mV)"),
         Figure("resolves_low", "Decision at 0.45 V", least=1),
         Figure("resolves_high", "Decision at 1.15 V", least=1),
         Figure("supply_ua", "Supply (uA)")),
        LOCKED + CROSSED),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def parse_log(text):
    """{name: [value, ...]} of every 'name = value' line; a value that is no number is None."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = None
        figures.setdefault(match[1], []).append(value)
    return figures


def readable(value):
    return value is not None and not math.isnan(value)


@dataclass
class Judged:
    text: str
    values: list = field(default_factory=list)
    failure: str = ""
    missed: bool = False


def judge(figure, values):
    """One figure of one run: its cell text, failure and whether it misses its limit."""
    if not values:
        return Judged("missing", failure=f"{figure.name} missing")
    if any(value is None for value in values):
        return Judged("unreadable", values, failure=f"{figure.name} unreadable")
    if any(math.isnan(value) for value in values):
        return Judged("nan", values, failure=f"{figure.name} nan")
    if len(values) != figure.count:
        text = ", ".join(f"{value:.4g}" for value in values)
        return Judged(text, values, failure=f"{figure.name}: {len(values)} values, {figure.count} expected")
    if figure.show == "all":
        text = ", ".join(f"{value:.4g}" for value in values)
    elif figure.show == "range" and len(values) > 1:
        text = f"{min(values):.4g} to {max(values):.4g}"
    else:
        text = f"{figure.worst(values):.4g}"
    missed = figure.misses(figure.worst(values))
    return Judged(text, values, missed=missed)


def run_figures(folder, bench):
    """Printed figures of every run of a bench under a signoff sim folder, and the logs read."""
    logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    figures = {}
    for log in logs:
        for name, values in parse_log(log.read_text(errors="replace")).items():
            figures.setdefault(name, []).extend(values)
    return figures, logs


def sim_problems(bench, output):
    """Lines of signoff sim's output where a run of the bench printed no figures but a message."""
    problems = []
    for line in output.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        where, printed = line.split(": ", 1)
        items = re.sub(r" and \d+ more$", "", printed.strip()).split(", ")
        if not all(re.fullmatch(r"[A-Za-z_]\w*=\S+", item) for item in items):
            problems.append(f"{where}: {printed.split('; see ')[0].strip()}")
    return problems


@dataclass
class Result:
    bench: Bench
    corner: str
    seconds: float = 0.0
    cells: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    missed: list = field(default_factory=list)

    @property
    def verdict(self):
        if self.failures:
            return "failed: " + ", ".join(self.failures)
        if self.missed:
            return "missed: " + ", ".join(self.missed)
        return "met"


def evaluate(bench, corner, returncode, output, folder, seconds):
    result = Result(bench, corner, seconds)
    figures, logs = run_figures(folder, bench.name)

    # signoff sim exits 1 when a row is missed, which the figures below show as well
    missed_row = re.search(r"(?m)^row \S+, missed", output)
    if returncode is None:
        result.failures.append("signoff sim did not start")
    elif returncode not in (0, 1) or (returncode == 1 and not missed_row):
        result.failures.append(f"signoff sim exited with {returncode}")
    result.failures.extend(sim_problems(bench.name, output))
    if not logs:
        result.failures.append("no run log")

    for figure in bench.figures:
        judged = judge(figure, figures.get(figure.name, []))
        result.cells.append(judged.text)
        if judged.failure:
            result.failures.append(judged.failure)
        elif judged.missed:
            result.missed.append(f"{figure.name} {judged.text}")

    shown = {figure.name for figure in bench.figures}
    for name, values in sorted(figures.items()):
        if name not in shown and not all(readable(value) for value in values):
            result.failures.append(f"{name} printed as nan or no number")
    return result


def write_config(path):
    """Writes the crossed configuration, each corner with the locked corners' parameters."""
    text = (ROOT / LIMITS).read_text()
    corners = tomllib.loads(text).get("corner", [])
    params = {corner["name"]: corner.get("params") for corner in corners}
    if set(LOCKED) - params.keys():
        sys.exit(f"crossed: {LIMITS} lacks one of the corners {', '.join(LOCKED)}")
    if any(params[name] != params[LOCKED[0]] for name in LOCKED):
        sys.exit(f"crossed: the corners of {LIMITS} differ in their parameters")

    # copy the parameter line as written, since every locked corner carries the same one
    lines = set(re.findall(r"(?m)^params = \{.*\}$", text))
    if len(lines) != 1 or tomllib.loads(next(iter(lines)))["params"] != params[LOCKED[0]]:
        sys.exit(f"crossed: no single parameter line in {LIMITS}")
    params_line = lines.pop()

    out = [f"# generated by scripts/crossed.py: {BASE} with the crossed corners added", "",
           f'include = "{BASE}"', ""]
    for crossing in CROSSINGS:
        out += ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                f"vdd = {crossing.vdd}", f"temp = {crossing.temp}"]
        if crossing.passives:
            out += [f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"']
        out += [params_line, ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))


def reused(bench, corner, out):
    """The result of an earlier run in the same folder, or None if it has not finished there."""
    folder = out / bench.name / corner
    log = folder / "sim.log"
    if not log.is_file():
        return None
    text = log.read_text(errors="replace")
    output = text.split("\n", 1)[1] if "\n" in text else ""
    trailer = re.search(r"(?m)^crossed: exit (\S+) after (\S+) s$", output)
    if trailer:
        returncode = None if trailer[1] == "none" else int(trailer[1])
        seconds = float(trailer[2])
    elif re.search(r"(?m)^(row \S+, |Not a sign-off)", output):
        # written before the trailer existed: signoff sim exits 1 on a missed row and 0 otherwise
        returncode = 1 if re.search(r"(?m)^row \S+, missed", output) else 0
        seconds = float("nan")
    else:
        return None
    result = evaluate(bench, corner, returncode, output, folder, seconds)
    print(f"{bench.name} {corner}: {result.verdict} (reused)", flush=True)
    return result


def simulate(signoff, config, bench, corner, out, reuse=False):
    if reuse:
        earlier = reused(bench, corner, out)
        if earlier:
            return earlier
    folder = out / bench.name / corner
    command = [signoff, "sim", os.path.relpath(config, ROOT), bench.name, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", os.path.relpath(folder, ROOT)]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        returncode, output = done.returncode, done.stdout + done.stderr
    except OSError as error:
        returncode, output = None, f"signoff sim did not start: {error}\n"
    seconds = time.monotonic() - start
    folder.mkdir(parents=True, exist_ok=True)
    code = "none" if returncode is None else returncode
    (folder / "sim.log").write_text(" ".join(command) + "\n" + output + f"\ncrossed: exit {code} after {seconds:.0f} s\n")
    result = evaluate(bench, corner, returncode, output, folder, seconds)
    print(f"{bench.name} {corner}: {result.verdict} ({seconds:.0f} s)", flush=True)
    return result


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"crossed: git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def list_table(headings, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [headings, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or " "))
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 88) + [""]


def document(results, command, commit, changed):
    crossing_rows = [[c.name, c.process, f"{c.vdd:g}", f"{c.temp:g}", c.passives or "typical"]
                     for c in CROSSINGS]
    source = f"commit ``{commit}``"
    if changed:
        source += " with uncommitted changes to " + ", ".join(f"``{name}``" for name in changed)

    out = heading("Crossed corners", "=")
    out += paragraph("Generated by ``scripts/crossed.py`` with ``make crossed``.",
                     "Edits are lost when it runs again.")
    out += paragraph(
        "The locked corners pair the slow process with 1.62 V and 0 C and the fast process with "
        "1.98 V and 70 C. The specification allows any supply from 1.62 to 1.98 V at any "
        "temperature from 0 to 70 C, so the crossings below take the other pairings, passives "
        "that go against the devices, and the skewed processes at both supplies. Every crossing "
        "carries the stimulus parameters of the locked corners.")
    out += list_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
                      crossing_rows, [30, 10, 10, 15, 20])
    out += paragraph(
        "Each block's shortest testbench was run once at each crossing with ``signoff sim``, one "
        "ngspice process a run, on a configuration that includes the project's configuration and "
        "adds the crossings as corners (``build/crossed/crossed.toml``). The comparator testbench "
        "was also run at the locked corners. The figures were read from each run's log. A run "
        "that failed, or a figure that is missing, unreadable or nan, is shown as failed.")
    out += paragraph(
        "Every figure comes from the schematic of each block with its estimated wire loads, since "
        "no block has been drawn. The tables were made by ``" + command + "`` on " + source + ".")

    for bench in BENCHES:
        mine = [r for r in results if r.bench is bench]
        out += heading(f"{bench.title} (``{bench.name}``)", "-")
        out += paragraph(bench.about)
        headings = ["Corner"]
        for figure in bench.figures:
            limit = figure.limit()
            headings.append(f"{figure.heading}, {limit}" if limit else figure.heading)
        headings += ["Verdict", "Run time (s)"]
        rows = [[r.corner, *r.cells, r.verdict, "not recorded" if math.isnan(r.seconds) else f"{r.seconds:.0f}"] for r in mine]
        out += list_table(headings, rows)

    out += heading("Sequencer", "-")
    out += paragraph(
        "The sequencer is logic on VDDD, and its rows are judged in logic simulation and in the "
        "flow, which closes at its own slow and fast corners. No analog crossing bears on it, so "
        "it was not run here.")

    out += heading("Failures and missed limits", "-")
    summary = [[r.bench.title, r.corner, r.verdict] for r in results if r.failures or r.missed]
    if summary:
        out += paragraph("These runs failed or missed a limit.")
        out += list_table(["Testbench", "Corner", "Verdict"], summary, [20, 25, 55])
    else:
        out += paragraph("Every run gave its figures and met its limits.")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossed", help="folder for the configuration and runs")
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--workers", type=int, default=WORKERS, help="signoff runs at once, one ngspice process each")
    parser.add_argument("--reuse", action="store_true", help="take runs that finished in --out before, and run the rest")
    args = parser.parse_args(argv)

    out = (ROOT / args.out).resolve()
    config = out / "crossed.toml"
    write_config(config)
    commit = git("rev-parse", "--short=12", "HEAD")
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if line[3:] != args.document]

    # longest first, so the workers end together
    order = ("memory", "powerdown", "comparator", "loops", "tia_loop")
    jobs = sorted(((bench, corner) for bench in BENCHES for corner in bench.corners),
                  key=lambda job: order.index(job[0].name))
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        done = list(pool.map(lambda job: simulate(args.signoff, config, job[0], job[1], out, args.reuse), jobs))

    by_run = {(r.bench.name, r.corner): r for r in done}
    results = [by_run[bench.name, corner] for bench in BENCHES for corner in bench.corners]
    command = " ".join(["python3", "scripts/crossed.py", *(sys.argv[1:] if argv is None else argv)])
    if "MAKELEVEL" in os.environ:
        command = "make crossed"
    (ROOT / args.document).write_text(document(results, command, commit, changed))
    print(f"crossed: wrote {args.document}")

    failed = [r for r in results if r.failures]
    missed = [r for r in results if r.missed and not r.failures]
    print(f"crossed: {len(results)} runs, {len(failed)} failed, {len(missed)} missed a limit")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
