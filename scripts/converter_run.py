#!/usr/bin/env python3
"""Runs the converter bench at every corner and writes doc/converter_run.rst."""

import argparse
import sys

import recorded
from kuriq import converter

DOCUMENT = "doc/converter_run.rst"
CASES = [1, 2, 3]
NAMES = ["lsb_mv"] + [f"{channel}_{name}" for channel in converter.CHANNELS
                      for name in ("level_mv", "plate_mv", "input_mv", "precharge_mv", "ideal_lsb", "code", "error_lsb")]


def rows(out, corner, case):
    """Table rows of one run, one a channel; a failed run gives one row that says why."""
    run = recorded.folder(out, "converter", f"{corner} case={float(case)}")
    try:
        broken = recorded.trouble(run)
        if broken:
            raise recorded.RunError(broken)
        values = recorded.figures(run / "post.log", NAMES)
    except recorded.RunError as error:
        return [[corner, str(case), "both", *["none"] * 7, f"failed: {error}"]], 1, 0
    found, missed = [], 0
    for channel in converter.CHANNELS:
        error = values[f"{channel}_error_lsb"]
        met = abs(error) <= converter.TOLERANCE_LSB
        missed += not met
        sharing = values.get(f"{channel}_sharing")
        found.append([corner, str(case), channel.upper(),
                      f"{values[f'{channel}_level_mv']:.1f}",
                      f"{values[f'{channel}_input_mv']:.2f}",
                      "none" if sharing is None else f"{sharing:.4f}",
                      f"{values[f'{channel}_precharge_mv']:.2f}",
                      f"{values[f'{channel}_ideal_lsb']:.2f}",
                      f"{values[f'{channel}_code']:.0f}",
                      f"{error:+.2f}",
                      "met" if met else "missed"])
        print(f"{corner} case {case} {channel.upper()}: expected {values[f'{channel}_ideal_lsb']:.2f}, "
              f"code {values[f'{channel}_code']:.0f}, {'met' if met else 'missed'}")
    return found, 0, missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/converter")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--document", default=DOCUMENT)
    arguments = parser.parse_args()
    try:
        known = recorded.corners()
        chosen = arguments.corners.split(",")
        unknown = [corner for corner in chosen if corner not in known]
        if unknown:
            raise recorded.RunError(f"no corner {', '.join(unknown)} in {recorded.LIMITS.name}")
        revision = recorded.commit(arguments.document)
        command, _ = recorded.simulate(["converter", "--corner", arguments.corners, "--samples", "0",
                                        "--at", "case=" + ",".join(map(str, CASES)), "-j", str(arguments.jobs)], arguments.out)
    except recorded.RunError as error:
        sys.exit(f"converter_run: {error}")

    found, failed, missed = [], 0, 0
    for corner in chosen:
        for case in CASES:
            some, broken, short = rows(arguments.out, corner, case)
            found += some
            failed += broken
            missed += short
    conversions = 2 * len(chosen) * len(CASES)
    if failed:
        summary = f"{failed} of {len(chosen) * len(CASES)} runs failed, so the converter run is not met."
    elif missed:
        summary = f"The converter run is missed in {missed} of {conversions} conversions."
    else:
        summary = f"All {conversions} conversions lie within 0.5 LSB of their ideal code."

    recorded.write(arguments.document, "Converter run", "scripts/converter_run.py (make converter)", [
        "The converter is the comparator and the sequencer's single-slope count against RAMP. "
        "Before each conversion the comparator input is precharged to RAMP, which idles at VMID (0.8 V). "
        "The mux then joins the Cint plate to the comparator input, RAMP steps to VMID - 256 mV "
        "one cycle later, and it rises by 512 mV over 128 cycles of CLKC. "
        "The count N of ramp cycles before the comparator sees the ramp above its input, less the fixed "
        "latency of the comparator path, gives I = 64 - N and Q = N - 64.",
        "One LSB is therefore 512 mV / 128 = 4 mV at the comparator input, and an input V has the ideal code",
        ".. math::\n\n   I = -\\frac{V - V_{MID}}{4\\,\\mathrm{mV}}, \\qquad Q = \\frac{V - V_{MID}}{4\\,\\mathrm{mV}}",
        "before rounding. A conversion is met when the code lies within 0.5 LSB of this value.",
        "Cint shares its charge with the precharged comparator input, so a voltage on the plate reaches the "
        "comparator scaled by the sharing ratio, a gain common to I and Q. The run sets each plate to a known level "
        "against VMID through an ideal switch, which closes for the last 8 cycles of the integration and opens "
        "half a cycle after JOIN, so the plate holds exactly its level when the hold step starts. "
        "The comparator input is measured 1 ns before each ramp step, and the ideal code is taken from it, so the "
        "check covers the comparator, the ramp and the count. The table also gives the sharing ratio "
        "(input over plate, both against VMID) and what the precharge leaves on the comparator input against "
        "RAMP before the mux closes.",
        "The figures come from the schematic, from the run below of the converter bench, which is "
        "otherwise the channel as in the phase bench with the short wake. This document is generated by "
        "``scripts/converter_run.py`` (``make converter``) and is not edited by hand.",
        recorded.table("Run", ["Item", "Value"], [["Command", f"``{command}``"], ["Commit", revision],
                                                   ["Netlists", "schematic"]]),
        recorded.table("Conversions, schematic",
                       ["Corner", "Case", "Channel", "Cint level (mV)", "Input (mV)", "Sharing", "Precharge (mV)",
                        "Ideal code", "Code", "Error (LSB)", "Result"], found),
        summary,
    ])
    print(summary)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
