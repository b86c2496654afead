"""Common parts of the recorded runs: the signoff command, its run folders and the result document."""

import argparse
import pathlib
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kuriq import channels  # noqa: E402

CONFIG = "signoff/kuriq.toml"
LIMITS = ROOT / "signoff" / "kuriq.limits.toml"


class RunError(Exception):
    pass


def corners():
    """{name: (vdd, temperature)} of the locked corners."""
    try:
        table = tomllib.loads(LIMITS.read_text())
        return {corner["name"]: (float(corner["vdd"]), float(corner["temp"])) for corner in table["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        raise RunError(f"{LIMITS}: no corners: {error}") from None


def commit(written):
    """The commit that the run is made on, with a note of any uncommitted change except the document it writes."""
    done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RunError(f"git: {done.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] != written]
    if changed:
        return f"{done.stdout.strip()} with uncommitted changes to {', '.join(changed)}"
    return done.stdout.strip()


def simulate(arguments, out):
    """Runs signoff sim and keeps what it printed in out/signoff.log. Returns the command as text and the exit code."""
    command = ["signoff", "sim", CONFIG, *arguments, "--out", str(out)]
    print(shlex.join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    printed = done.stdout + done.stderr
    print(printed, end="", flush=True)
    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(printed)
    return shlex.join(command), done.returncode


def folder(out, bench, point):
    """The run folder that signoff gives a point, named as it prints the point."""
    return ROOT / out / "spec" / bench / re.sub(r"[^\w.+-]", "_", point)


def shown(path):
    path = pathlib.Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def trouble(run):
    """Why the ngspice run in this folder is broken, or None."""
    log = run / "run.log"
    if not log.is_file():
        return f"no run in {shown(run)}"
    text = log.read_text(errors="replace")
    found = channels.BROKEN.search(text)
    if not found:
        return None
    line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
    return f"ngspice: {line} in {shown(log)}"


def figures(path, names):
    """The values printed as 'name = number' in a log, which must hold every one of names."""
    if not path.is_file():
        raise RunError(f"no {path.name} in {shown(path.parent)}")
    text = path.read_text(errors="replace")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", text)}
    missing = [name for name in names if name not in found]
    if missing:
        said = [line for line in text.splitlines() if line.strip()]
        reason = f": {said[-1].strip()}" if said else ""
        raise RunError(f"{shown(path)} has no {', '.join(missing)}{reason}")
    return found


def arguments(description, out, document, corners=False, samples=None):
    """The options every recorded run takes."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=out)
    if corners:
        parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    if samples:
        parser.add_argument("--samples", type=int, default=samples)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--document", default=document)
    return parser.parse_args()


def checked(listed):
    """The corners of a comma-separated list, each of which the locked limits must hold."""
    known = corners()
    chosen = listed.split(",")
    unknown = [corner for corner in chosen if corner not in known]
    if unknown:
        raise RunError(f"no corner {', '.join(unknown)} in {LIMITS.name}")
    return chosen


def results(run, names):
    """The figures that the post of an unbroken run printed, every one of names among them."""
    broken = trouble(run)
    if broken:
        raise RunError(broken)
    return figures(run / "post.log", names)


def table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def write(path, title, generator, sections):
    """A reStructuredText document with its title, the note that it is generated, and the sections in order."""
    text = [f".. generated by {generator}; do not edit", "", title, "=" * len(title), ""]
    for section in sections:
        plain = not section.startswith("..")
        text += [textwrap.fill(section, 90) if plain else section.strip("\n"), ""]
    target = ROOT / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text))
    print(f"wrote {path}")

