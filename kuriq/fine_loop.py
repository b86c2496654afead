"""Loop gain of each memory's fine write loop on the core under test, schematic or extracted.

    python3 -m kuriq.fine_loop

The drawn core has no port at the sampling amplifier's input, so the loop is
broken in a copy of the core's netlist: each amplifier's input gate is taken off
X onto a port of its own, and benches/fine_loop.sp injects between the two.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNELS = "iq"
# ports added to the core, in the order that benches/fine_loop.sp connects them
ADDED = ["xi", "xq", "sense_i", "sense_q", "gm1", "g2i", "g2q"]
# a transient op is no operating point for the held gates' coils, so it voids the run
BROKEN = re.compile(r"(?m)^(Error|ERROR)\b|no such vector|Unable to open|^\s*\w+\s*=\s*failed|measure.*failed|"
                    r"Transient op started")
# the operating point of a working fine write holds X at RAMP within the loop's own error
X_OFFSET_LIMIT_MV = 5.0


class BenchError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def core_lines(text):
    """The lines of the core's subcircuit, from .subckt core to its .ends."""
    lines = logical_lines(text)
    start = next((k for k, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+core\s", line)), None)
    if start is None:
        raise BenchError("no subcircuit core in the netlist")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[k])), None)
    if end is None:
        raise BenchError("the subcircuit core has no .ends")
    return lines[start:end + 1]


def cut(text):
    """The core as core_cut, each sampling amplifier's input gate on sense_i or sense_q, with X, GM1 and G2 as ports.

    The schematic core reaches the gate through the SENSE port of its memories;
    the extracted core is flat, and the gate is that of the nmos from the
    amplifier's da to its sa.
    """
    lines = core_lines(text)
    header = lines[0].split()
    ports = [port.lower() for port in header[2:]]
    taken = set(ports) & set(ADDED)
    if taken:
        raise BenchError(f"the core already has ports {' '.join(sorted(taken))}")
    found = {channel: 0 for channel in CHANNELS}
    body = []
    for line in lines[1:-1]:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered and lowered[0].startswith("x"):
            for channel in CHANNELS:
                x = f"x{channel}"
                # schematic: xmemi VDDA VSS VDDQ X SENSE ... memory
                if lowered[0] == f"xmem{channel}" and lowered[-1] == "memory":
                    if lowered[4] != x or lowered[5] != x:
                        raise BenchError(f"{words[0]} does not take X and SENSE from {x}")
                    words[5] = f"sense_{channel}"
                    found[channel] += 1
                # extracted: drain gate source body model
                elif (len(lowered) > 5 and lowered[5].startswith("sky130_fd_pr__nfet")
                      and {lowered[1], lowered[3]} == {f"xmem{channel}_da", f"xmem{channel}_sa"}):
                    if lowered[2] != x:
                        raise BenchError(f"{words[0]}, the amplifier input of channel {channel}, has its gate on {words[2]}")
                    words[2] = f"sense_{channel}"
                    found[channel] += 1
        body.append(" ".join(words) if words else line)
    missing = [channel for channel, count in found.items() if count == 0]
    if missing:
        raise BenchError(f"no sampling amplifier input found for channel {' and '.join(missing)}")
    return "\n".join([" ".join([".subckt", "core_cut", *header[2:], *ADDED]), *body, ".ends core_cut"]) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff, or set it by hand")
    return value


def figures(log):
    """The bench's figures from its log, each channel's margin also printed as phase_margin_deg."""
    values = {}
    for name in ("x_i_offset_mv", "x_q_offset_mv", "i_phase_margin_deg", "q_phase_margin_deg",
                 "i_crossover_mhz", "q_crossover_mhz", "i_gain_1khz_db", "q_gain_1khz_db"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise BenchError(f"{len(found)} values of {name} in the log, against one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} = {found[0]} is not a number") from None
    for channel in CHANNELS:
        offset = values[f"x_{channel}_offset_mv"]
        if abs(offset) > X_OFFSET_LIMIT_MV:
            raise BenchError(f"the fine write holds X{channel.upper()} {offset:.1f} mV from RAMP at its operating point, "
                             f"so the loop is not in its working region")
    return values


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
        header = environment("SIGNOFF_HEADER")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "core_cut.spice").write_text(cut(netlist.read_text()))
        title, _, body = (ROOT / "benches" / "fine_loop.sp").read_text().partition("\n")
        deck = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', ".include core_cut.spice",
                          f'.include "{ROOT / "circuits" / "wires.sp"}"', body])
        (folder / "run.sp").write_text(deck)
        with open(folder / "run.log", "w") as log:
            exit_code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
        text = (folder / "run.log").read_text(errors="replace")
        broken = BROKEN.search(text)
        if exit_code != 0 or broken:
            raise BenchError(f"ngspice failed in {folder}: {broken[0] if broken else f'exit code {exit_code}'}")
        values = figures(text)
    except (BenchError, OSError) as error:
        print(f"fine_loop: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    for channel in CHANNELS:
        print(f"phase_margin_deg = {values[f'{channel}_phase_margin_deg']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
