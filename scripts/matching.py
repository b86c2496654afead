#!/usr/bin/env python3
"""Gain and offset of the I and Q codes from the phase runs of a sign-off, schematic against extracted layout."""

import argparse
import math
import pathlib
import re
import sys
from typing import NamedTuple

import recorded

DOCUMENT = "doc/matching.rst"
PHASES = (30, 120, 210, 300)
NAMES = ("i_code", "q_code")
# a whole sign-off names a run tt_phase_30, signoff sim tt_phase_30.0
RUN = re.compile(r"tt_phase_(\d+)(?:\.0)?(?:_sample_(\d+))?")


class Figures(NamedTuple):
    gain_i: float
    gain_q: float
    offset_i: float
    offset_q: float
    mismatch_pct: float


def code(text, name, log):
    """The integer code of the one 'name = value' line in a post log."""
    lines = re.findall(rf"(?m)^{name}[ \t]*=(.*)$", text)
    if not lines:
        raise recorded.RunError(f"no {name} line in {recorded.shown(log)}")
    if len(lines) > 1:
        raise recorded.RunError(f"{len(lines)} {name} lines in {recorded.shown(log)}")
    value = lines[0].strip()
    if not re.fullmatch(r"[-+]?\d+", value):
        raise recorded.RunError(f"{name} = {value} in {recorded.shown(log)} is not an integer code")
    return int(value)


class FailedRun(recorded.RunError):
    """A run whose simulation stopped with an ngspice error, so it gave no codes."""


def codes(run):
    """(I, Q) codes of one run folder."""
    log = run / "post.log"
    if not log.is_file():
        simulated = run / "run.log"
        stopped = re.search(r"(?m)^Error: .*$", simulated.read_text(errors="replace")) if simulated.is_file() else None
        if stopped:
            raise FailedRun(f"{recorded.shown(run)} stopped in ngspice ({stopped[0]})")
        raise recorded.RunError(f"no post.log in {recorded.shown(run)}")
    text = log.read_text(errors="replace")
    return tuple(code(text, name, log) for name in NAMES)


def phase_set(folder, sample=None):
    """{phase: (I, Q)} of the typical set, or of one mismatch sample."""
    found = {}
    for phase in PHASES:
        suffix = f"_sample_{sample}" if sample is not None else ""
        name = f"tt_phase_{phase}{suffix}"
        runs = [folder / name, folder / f"tt_phase_{phase}.0{suffix}"]
        run = next((run for run in runs if run.is_dir()), None)
        if run is None:
            raise recorded.RunError(f"no {name} in {recorded.shown(folder)}")
        found[phase] = codes(run)
    return found


def sample_count(folder):
    """The number of mismatch samples, which every phase must have, numbered from 1."""
    numbers = {phase: set() for phase in PHASES}
    for entry in folder.iterdir():
        matched = RUN.fullmatch(entry.name)
        if matched and matched[2] and int(matched[1]) in numbers:
            numbers[int(matched[1])].add(int(matched[2]))
    counts = {phase: len(found) for phase, found in numbers.items()}
    if len(set(counts.values())) > 1:
        listed = ", ".join(f"{count} at {phase} deg" for phase, count in counts.items())
        raise recorded.RunError(f"unequal sample counts in {recorded.shown(folder)}: {listed}")
    count = counts[PHASES[0]]
    if not count:
        raise recorded.RunError(f"no mismatch samples in {recorded.shown(folder)}")
    for phase, found in numbers.items():
        gaps = sorted(set(range(1, count + 1)) - found)
        if gaps:
            raise recorded.RunError(f"no tt_phase_{phase}_sample_{gaps[0]} in {recorded.shown(folder)}")
    return count


def gain_offset(codes):
    """Figures of one set of four phases, {phase: (I, Q)}, in LSB and percent."""
    missing = [phase for phase in PHASES if phase not in codes]
    if missing:
        raise recorded.RunError(f"no phase {', '.join(map(str, missing))} in the set")

    def channel(index):
        values = {phase: codes[phase][index] for phase in PHASES}
        offset = sum(values.values()) / len(PHASES)
        gain = math.hypot((values[30] - values[210]) / 2, (values[120] - values[300]) / 2)
        return gain, offset

    gain_i, offset_i = channel(0)
    gain_q, offset_q = channel(1)
    if gain_i == 0:
        raise recorded.RunError("I gain is zero, so the Q-to-I mismatch has no value")
    return Figures(gain_i, gain_q, offset_i, offset_q, 100 * (gain_q / gain_i - 1))


def worst(named):
    """The (name, value) pair of largest magnitude, the first of equal ones."""
    return max(named, key=lambda pair: abs(pair[1]))


def netlist(folder, label):
    """Figures of the typical set and of each mismatch sample of one netlist."""
    if not folder.is_dir():
        raise recorded.RunError(f"no {label} phase folder {recorded.shown(folder)}")
    typical = gain_offset(phase_set(folder))
    samples = []
    for sample in range(1, sample_count(folder) + 1):
        # a sample whose simulation stopped is listed as failed, never dropped
        try:
            samples.append(gain_offset(phase_set(folder, sample)))
        except FailedRun as error:
            samples.append(error)
    return typical, samples


def summary(samples):
    """Worst gain mismatch and worst offset of either channel, each with the sample it comes from."""
    given = [(number, figures) for number, figures in enumerate(samples, 1) if isinstance(figures, Figures)]
    if not given:
        raise recorded.RunError("no mismatch sample gave codes")
    mismatch = worst([(f"sample {number}", figures.mismatch_pct) for number, figures in given])
    offset = worst([(f"sample {number}, {channel}", value) for number, figures in given
                    for channel, value in (("I", figures.offset_i), ("Q", figures.offset_q))])
    return mismatch, offset


def counted(samples):
    failed = sum(not isinstance(figures, Figures) for figures in samples)
    return f"{len(samples)}, {failed} failed" if failed else str(len(samples))


def cells(figures, kind):
    if not isinstance(figures, Figures):
        return ["failed", "", ""] if kind == "gain" else ["failed", ""]
    if kind == "gain":
        return [f"{figures.gain_i:.2f}", f"{figures.gain_q:.2f}", f"{figures.mismatch_pct:+.1f}"]
    return [f"{figures.offset_i:+.2f}", f"{figures.offset_q:+.2f}"]


def rows(schematic, extracted, kind):
    sets = [("Typical", schematic[0], extracted[0])]
    sets += [(f"Sample {number}", *pair) for number, pair in enumerate(zip(schematic[1], extracted[1]), 1)]
    return [[name, *cells(left, kind), *cells(right, kind)] for name, left, right in sets]


def shown_worst(pair, unit):
    name, value = pair
    return f"{value:+.{1 if unit == '%' else 2}f} ({name})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", required=True, type=pathlib.Path, help="phase folder of the schematic run")
    parser.add_argument("--extracted", required=True, type=pathlib.Path, help="phase folder of the extracted run")
    parser.add_argument("--schematic-run", help="how the document names the schematic run")
    parser.add_argument("--extracted-run", help="how the document names the extracted run")
    parser.add_argument("--out", default=DOCUMENT)
    arguments = parser.parse_args(argv)

    try:
        schematic = netlist(arguments.schematic, "schematic")
        extracted = netlist(arguments.extracted, "extracted")
    except recorded.RunError as error:
        sys.exit(f"matching: {error}")
    if len(schematic[1]) != len(extracted[1]):
        sys.exit(f"matching: {len(schematic[1])} schematic samples but {len(extracted[1])} extracted samples")

    for label, (typical, _) in (("schematic", schematic), ("extracted", extracted)):
        print(f"typical, {label}: gain I {typical.gain_i:.2f} Q {typical.gain_q:.2f} LSB, "
              f"mismatch {typical.mismatch_pct:+.1f} %, offset I {typical.offset_i:+.2f} Q {typical.offset_q:+.2f} LSB")
    try:
        worst_schematic = summary(schematic[1])
        worst_extracted = summary(extracted[1])
    except recorded.RunError as error:
        sys.exit(f"matching: {error}")
    failures = [f"{label} sample {number}: {figures}" for label, (_, samples) in (("schematic", schematic), ("extracted", extracted))
                for number, figures in enumerate(samples, 1) if not isinstance(figures, Figures)]

    both = ("schematic", "extracted layout")
    gain_header = ["Set"] + [f"{heading}, {side}" for side in both
                             for heading in ("I gain (LSB)", "Q gain (LSB)", "Q-to-I mismatch (%)")]
    offset_header = ["Set"] + [f"{heading}, {side}" for side in both for heading in ("I offset (LSB)", "Q offset (LSB)")]
    runs = [["Schematic", arguments.schematic_run or recorded.shown(arguments.schematic)],
            ["Extracted layout", arguments.extracted_run or recorded.shown(arguments.extracted)]]
    worst_rows = [["Samples", counted(schematic[1]), counted(extracted[1])],
                  ["Worst Q-to-I gain mismatch (%)", shown_worst(worst_schematic[0], "%"), shown_worst(worst_extracted[0], "%")],
                  ["Worst offset (LSB)", shown_worst(worst_schematic[1], "LSB"), shown_worst(worst_extracted[1], "LSB")]]

    recorded.write(arguments.out, "I and Q matching", "scripts/matching.py", [
        "The figures below are found from the I and Q codes of the phase bench at the typical corner and in "
        "each of its fixed-seed mismatch samples, with the light delayed by 30, 120, 210 and 300 deg, for the "
        "schematic and for the extracted layout. The offset of a channel is the mean of its four codes. "
        "The gain is the amplitude of the fundamental, found from the differences between opposite phases as "
        "given below, and the mismatch is the Q gain relative to the I gain.",
        ".. math::\n\n"
        "   G_I = \\sqrt{\\left(\\frac{I_{30} - I_{210}}{2}\\right)^2 + \\left(\\frac{I_{120} - I_{300}}{2}\\right)^2}"
        ", \\qquad \\text{mismatch} = 100 \\left(\\frac{G_Q}{G_I} - 1\\right) \\%",
        "The Q gain is found in the same way from the Q codes. The worst figures are those of largest magnitude "
        "over the mismatch samples, and the worst offset is taken over both channels.",
        recorded.table("Runs", ["Netlist", "Run"], runs),
        recorded.table("Gain", gain_header, rows(schematic, extracted, "gain")),
        recorded.table("Offset", offset_header, rows(schematic, extracted, "offset")),
        recorded.table("Worst over the samples", ["Item", "Schematic", "Extracted layout"], worst_rows),
    ] + (["Failed samples, whose codes are missing from the worst figures: " + "; ".join(failures) + "."] if failures else []))
    return 0


if __name__ == "__main__":
    sys.exit(main())
