#!/usr/bin/env python3
"""Sequence timing for the benches, taken from the sequencer package.

Time zero is the start of a bench whose CLKC rises first at half a conversion
period, with PD low (or the power-on reset over) before that first edge.
CLKC edge k therefore rises at (k + 1/2) T. The two synchroniser stages take
edges 0 and 1, and wake cycle 0 starts at edge 2. Every other step follows
from the package's cycle counts. Times are those of the CLKC edge; the
sequencer's outputs follow it by their bridge delay.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "kuriq_pkg.sv"
OUTPUT = ROOT / "benches" / "timing.inc"

START_EDGE = 2
PERIOD = 10e-9


def preprocess(text, defines):
    kept = []
    stack = []
    for line in text.splitlines():
        word = line.strip().split()
        head = word[0] if word else ""
        if head in ("`ifdef", "`ifndef"):
            wanted = (word[1] in defines) == (head == "`ifdef")
            stack.append(wanted)
        elif head == "`else":
            stack[-1] = not stack[-1]
        elif head == "`endif":
            stack.pop()
        elif all(stack):
            kept.append(line)
    if stack:
        raise ValueError("unbalanced `ifdef in the package")
    return "\n".join(kept)


def evaluate(expression, values):
    expression = expression.replace("/", "//")
    names = set(re.findall(r"[A-Za-z_]\w*", expression))
    unknown = names - set(values)
    if unknown:
        raise ValueError(f"unknown names in '{expression}': {sorted(unknown)}")
    if not re.fullmatch(r"[\w\s+\-*/()]+", expression):
        raise ValueError(f"expression not understood: '{expression}'")
    return int(eval(expression, {"__builtins__": {}}, dict(values)))


def read_package(path, defines=()):
    text = preprocess(pathlib.Path(path).read_text(), set(defines))
    text = re.sub(r"//[^\n]*", "", text)

    values = {}
    for name, expression in re.findall(
            r"localparam\s+int(?:\s+unsigned)?\s+(\w+)\s*=\s*([^;]+);", text):
        values[name] = evaluate(expression, values)

    enum = re.search(r"typedef\s+enum[^{]*\{([^}]*)\}\s*step_t\s*;", text)
    if not enum:
        raise ValueError("step_t not found in the package")
    steps = [name.strip() for name in enum.group(1).split(",") if name.strip()]

    body = re.search(r"function\s+automatic\s+int\s+unsigned\s+step_cycles(.*?)endfunction",
                     text, re.S)
    if not body:
        raise ValueError("step_cycles not found in the package")
    lengths = {}
    for labels, expression in re.findall(r"((?:STEP_\w+\s*,\s*)*STEP_\w+)\s*:\s*return\s+([^;]+);",
                                         body.group(1)):
        for label in re.findall(r"STEP_\w+", labels):
            lengths[label] = evaluate(expression, values)
    return values, steps, lengths


def sequence(defines=()):
    values, steps, lengths = read_package(PACKAGE, defines)
    starts = {}
    cycle = 0
    for step in steps:
        if step == "STEP_OFF":
            continue
        starts[step] = cycle
        cycle += lengths.get(step, 0)

    ramp = values["RAMP_CYCLES"]
    ramp_i = starts["STEP_CONVERT_I"] + values["CONVERT_RAMP_START"]
    ramp_q = starts["STEP_CONVERT_Q"] + values["CONVERT_RAMP_START"]
    cycles = {
        "wake_start": 0,
        "holdv_end": values["HOLDV_CYCLES"],
        "ready": starts["STEP_COARSE_FIRST"],
        "emit_rise": starts["STEP_SETTLE"],
        "cint_open": starts["STEP_INTEGRATE"],
        "emit_fall": starts["STEP_HOLD"],
        "ramp_i_step": ramp_i,
        "ramp_i_return": ramp_i + ramp,
        "ramp_q_step": ramp_q,
        "ramp_q_return": ramp_q + ramp,
        "done": starts["STEP_DONE"] + values["DONE_FLAG_START"],
    }
    return values, cycles


def timing(period=PERIOD):
    """Cycle counts and bench times in seconds, for both wake builds."""
    result = {"period": period, "start_edge": START_EDGE}
    for build, defines in (("full", ()), ("short", ("KURIQ_SHORT_WAKE",))):
        values, cycles = sequence(defines)
        result[build] = {
            "wake": values["WAKE_CYCLES"],
            "cycles": cycles,
            "edges": {name: START_EDGE + count for name, count in cycles.items()},
            "times": {name: round((START_EDGE + count + 0.5) * period, 15)
                      for name, count in cycles.items()},
            "ramp_from_emit": {name: cycles[name] - cycles["emit_fall"]
                               for name in ("ramp_i_step", "ramp_q_step")},
        }
    values, _ = sequence()
    result["counts"] = {
        "wake_full": values["WAKE_FULL_CYCLES"],
        "wake_short": values["WAKE_SHORT_CYCLES"],
        "coarse": values["COARSE_CYCLES"],
        "fine": values["FINE_CYCLES"],
        "fine_hold": values["FINE_HOLD_CYCLES"],
        "idle": values["IDLE_CYCLES"],
        "settle": values["SETTLE_CYCLES"],
        "integrate": values["INTEGRATE_CYCLES"],
        "hold": values["HOLD_CYCLES"],
        "convert": values["CONVERT_CYCLES"],
        "ramp": values["RAMP_CYCLES"],
        "latency": values["COMPARE_LATENCY"],
        "code_zero": values["CODE_ZERO"],
        "i_sign": values["I_SIGN"],
        "q_sign": values["Q_SIGN"],
    }
    return result


def spice_lines():
    data = timing()
    lines = ["* generated by scripts/timing.py from rtl/kuriq_pkg.sv, do not edit",
             "* CLKC edge k rises at (k + 0.5)*conversion_period, wake starts at edge "
             f"{START_EDGE}; times are those of the CLKC edge",
             ""]
    for name, count in data["counts"].items():
        lines.append(f".param seq_{name} = {count}")
    lines.append("")
    for build, suffix in (("full", ""), ("short", "_short")):
        for name, edge in data[build]["edges"].items():
            lines.append(f".param t_{name}{suffix} = {{{edge + 0.5:g}*conversion_period}}")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--print", action="store_true", help="print the Python dict too")
    arguments = parser.parse_args()
    pathlib.Path(arguments.output).write_text(spice_lines())
    if arguments.print:
        import pprint
        pprint.pprint(timing(), sort_dicts=False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
