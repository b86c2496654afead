"""Reads what a KURIQ bench writes and prints I, Q, phase and phase error as signoff figures.

    python3 -m kuriq.measure phase [--dir DIR] [--phase DEG] [--vdd V]
    python3 -m kuriq.measure background [--dir DIR] [--phase DEG] [--vdd V]
    python3 -m kuriq.measure ripple [--dir DIR] [--phase DEG] [--vdd V]
    python3 -m kuriq.measure wakeup [--dir DIR] [--phase DEG] [--vdd V]

Defaults come from signoff's environment (SIGNOFF_DIR, SIGNOFF_PHASE, SIGNOFF_VDD).
"""

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy

BITS = 7
SIGNALS = ["done", "emit", "ramp"] + [f"i{bit}" for bit in reversed(range(BITS))] + [f"q{bit}" for bit in reversed(range(BITS))]
ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM = ROOT / "kuriq" / "trim.toml"
TIMING = ROOT / "benches" / "timing.inc"

# conversion clock period, from the corner
PERIOD = float(os.environ.get("SIGNOFF_CONVERSION_PERIOD", "10e-9"))
# codes are read this long after DONE rises
READ_DELAY = 10e-9
# a logic level closer than this share of vdd to mid-rail is undecided
LEVEL_MARGIN = 0.3
# a memory sample is settled when each channel stores within this of an awake run's
SETTLED_CURRENT = 0.1e-9
# RAMP steps by half its 256 mV within this time of the package's step cycle
RAMP_TOLERANCE = 5e-9
# a node left its range, so the run gives no value
RAIL_CODES = (-(1 << (BITS - 1)), (1 << (BITS - 1)) - 1)


class MeasureError(Exception):
    pass


def read_waveform(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as {name: array}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the deck wrote nothing")
    lines = [line for line in path.read_text(errors="replace").strip().split("\n") if not line.startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, not a waveform")
    names = [re.sub(r"^v\((.*)\)$", r"\1", word).lower() for word in lines[0].split()]
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not time")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: garbled line: {error}") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows of unequal length, the file is cut or garbled")
    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) < 0) or not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: time runs backwards or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def channel(wave):
    """The channel's signals in SIGNALS order, found by name behind the instance prefix of its DONE column."""
    dones = [name for name in wave if name.endswith("done")]
    if len(dones) != 1:
        raise MeasureError(f"the waveform has {len(dones)} DONE columns, not one")
    prefix = dones[0].removesuffix("done")
    found = {}
    for signal in ["time"] + SIGNALS:
        name = signal if signal == "time" else prefix + signal
        if name not in wave:
            raise MeasureError(f"the waveform has no column {name}")
        found[signal] = wave[name]
    return found


def edge(time, values, level, rising, after=-math.inf):
    """First time after `after` that values cross level in the given direction, linearly interpolated."""
    above = values > level
    turns = numpy.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    for index in turns:
        start, stop = time[index], time[index + 1]
        cross = start + (level - values[index]) * (stop - start) / (values[index + 1] - values[index])
        if cross > after:
            return cross
    return None


def level(time, values, at, vdd):
    value = numpy.interp(at, time, values)
    if abs(value - vdd / 2) < LEVEL_MARGIN * vdd:
        raise MeasureError(f"logic level {value:.3f} V at {at * 1e9:.1f} ns is undecided")
    return int(value > vdd / 2)


def signed(bits):
    """Two's complement value of bits given most significant first."""
    value = 0
    for bit in bits:
        if bit not in (0, 1):
            raise MeasureError(f"bit value {bit!r} is not 0 or 1")
        value = 2 * value + bit
    return value - (1 << len(bits)) * bits[0]


def timing(path=None):
    """The .param values of the generated timing include, as {name: float}."""
    path = pathlib.Path(path or TIMING)
    if not path.is_file():
        raise MeasureError(f"{path}: missing; make timing writes it")
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*\{?([-+0-9.eE]+)\}?", path.read_text()):
        found[name.lower()] = float(value)
    return found


def codes(signals, vdd, step_cycles=None, period=None):
    """I and Q codes read after DONE rises, with the RAMP steps checked against EMIT falling."""
    time = signals["time"]
    done = edge(time, signals["done"], vdd / 2, True)
    if done is None:
        raise MeasureError("DONE never rose: the run failed or the waveform is truncated")
    if time[-1] < done + READ_DELAY:
        raise MeasureError(f"the waveform ends {(time[-1] - done) * 1e9:.1f} ns after DONE rose: truncated")
    emit_rise = edge(time, signals["emit"], vdd / 2, True)
    emit_fall = edge(time, signals["emit"], vdd / 2, False, after=emit_rise if emit_rise is not None else -math.inf)
    if emit_rise is None or emit_fall is None or emit_fall > done:
        raise MeasureError("EMIT did not pulse before DONE")
    if step_cycles is not None:
        check_ramp(time, signals["ramp"], emit_fall, step_cycles, period)
    read = done + READ_DELAY
    i_code = signed([level(time, signals[f"i{bit}"], read, vdd) for bit in reversed(range(BITS))])
    q_code = signed([level(time, signals[f"q{bit}"], read, vdd) for bit in reversed(range(BITS))])
    for name, code in (("I", i_code), ("Q", q_code)):
        if code in RAIL_CODES:
            raise MeasureError(f"the {name} channel reads the rail code {code}: a node left its range, so the run gives no value")
    return i_code, q_code


def check_ramp(time, ramp, emit_fall, step_cycles, period):
    """Each RAMP step must come the package's number of cycles after EMIT falls, or the counts mean nothing."""
    idle = numpy.interp(emit_fall, time, ramp)
    after = emit_fall
    for cycles in step_cycles:
        step = edge(time, ramp, idle - 0.128, False, after=after)
        expected = emit_fall + cycles * period
        if step is None or abs(step - expected) > RAMP_TOLERANCE:
            seen = "never" if step is None else f"at {(step - emit_fall) / period:.2f} cycles"
            raise MeasureError(f"RAMP stepped {seen} after EMIT fell, not at {cycles} cycles")
        after = edge(time, ramp, idle - 0.0, True, after=step) or step


def phase_deg(i_code, q_code):
    if i_code == 0 and q_code == 0:
        raise MeasureError("I and Q are both zero: no phase")
    return math.degrees(math.atan2(q_code, i_code)) % 360


def wrap(angle):
    """Angle in degrees folded into (-180, 180]."""
    folded = math.fmod(angle + 180, 360)
    folded = folded + 360 if folded <= 0 else folded
    return folded - 180


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


def trim_offset(path=None):
    path = pathlib.Path(path or TRIM)
    if not path.is_file():
        raise MeasureError(f"{path}: missing; make trim writes it")
    try:
        return float(tomllib.loads(path.read_text())["offset_deg"])
    except (tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no offset_deg: {error}") from None


def ramp_steps():
    """Cycles from EMIT falling to the RAMP step of each conversion, from the package's counts."""
    counts = timing()
    try:
        first = counts["seq_hold"] + counts["seq_convert"] - counts["seq_ramp"]
        return [first, first + counts["seq_convert"]]
    except KeyError as error:
        raise MeasureError(f"the timing include has no {error}") from None


def read_channel(folder, name, vdd):
    return codes(channel(read_waveform(pathlib.Path(folder) / name)), vdd, ramp_steps(), PERIOD)


def report(label, i_code, q_code, applied, offset):
    measured = phase_deg(i_code, q_code)
    untrimmed = wrap(measured - applied)
    trimmed = wrap(untrimmed - offset)
    print(f"{label}i_code = {i_code}")
    print(f"{label}q_code = {q_code}")
    print(f"{label}amplitude_lsb = {math.hypot(i_code, q_code):.3f}")
    print(f"{label}phase_deg = {measured:.3f}")
    print(f"{label}untrimmed_deg = {untrimmed:.3f}")
    return measured, trimmed


def run(mode, folder, applied, vdd):
    offset = trim_offset()
    if mode == "phase":
        measured, trimmed = report("", *read_channel(folder, "channel.txt", vdd), applied, offset)
        print(f"error_deg = {abs(trimmed):.3f}")
    elif mode == "background":
        low, _ = report("dark_", *read_channel(folder, "background_low.txt", vdd), applied, offset)
        high, _ = report("bright_", *read_channel(folder, "background_high.txt", vdd), applied, offset)
        print(f"shift_deg = {abs(wrap(high - low)):.3f}")
    elif mode == "ripple":
        clean, _ = report("clean_", *read_channel(folder, "ripple_clean.txt", vdd), applied, offset)
        names = sorted(path.name for path in pathlib.Path(folder).glob("ripple_[0-9]*.txt"))
        if not names:
            raise MeasureError(f"{folder}: no rippled run (ripple_N.txt)")
        shifts = []
        for name in names:
            label = name.removesuffix(".txt") + "_"
            rippled, _ = report(label, *read_channel(folder, name, vdd), applied, offset)
            shifts.append(wrap(rippled - clean))
            print(f"{label}shift_signed_deg = {shifts[-1]:.3f}")
        print(f"shift_deg = {abs(worst(shifts)):.3f}")
    elif mode == "wakeup":
        wakeup(folder, applied, vdd, offset)
    else:
        raise MeasureError(f"unknown mode {mode}")


def logged(folder, names):
    """Values that the deck's measures printed in run.log."""
    path = pathlib.Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\b", path.read_text(errors="replace")):
        found[name.lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError as error:
        raise MeasureError(f"{path}: garbled value: {error}") from None


def wakeup(folder, applied, vdd, offset):
    """The wakeup figures from the measures that one deck with both channels printed."""
    values = logged(folder, ["awake_emit_rise", "woken_emit_rise", "awake_held_i", "awake_held_q", "woken_held_i", "woken_held_q",
                             "pd_fall_time", "cycle_time"])
    settled(values["awake_emit_rise"], values["woken_emit_rise"],
            (values["awake_held_i"], values["awake_held_q"]), (values["woken_held_i"], values["woken_held_q"]),
            values["pd_fall_time"], values["cycle_time"], pathlib.Path(folder) / "wakeup_woken.txt", vdd, applied, offset)


def settled(awake_emit, woken_emit, awake_held, woken_held, pd_fall, cycle, woken_waveform, vdd, applied, offset):
    """Time from PD falling to the end of the last memory sample, given only when the sample of each channel is settled.

    awake_held and woken_held are the currents (I, Q) from RAMP into each integrator in the settle step.
    """
    lag = woken_emit - awake_emit
    periods = lag / (5 * cycle)
    if abs(lag - pd_fall) > cycle / 2 and abs(periods - round(periods)) > 0.05:
        raise MeasureError(f"the woken run lags by {lag * 1e9:.1f} ns, not a whole number of modulation periods")
    differences = {name: woken - awake for name, awake, woken in zip("IQ", awake_held, woken_held)}
    for name, difference in differences.items():
        print(f"stored_difference_{name.lower()}_na = {difference * 1e9:.4f}")
    _, trimmed = report("", *codes(channel(read_waveform(woken_waveform)), vdd, ramp_steps(), cycle), applied, offset)
    print(f"woken_error_deg = {abs(trimmed):.3f}")
    unsettled = [f"the {name} channel's memory stores {difference * 1e9:.3f} nA away from an awake run's"
                 for name, difference in differences.items() if abs(difference) > SETTLED_CURRENT]
    if unsettled:
        raise MeasureError(f"{' and '.join(unsettled)}: not settled")
    print(f"time_us = {(woken_emit - cycle - pd_fall) * 1e6:.4f}")


def from_environment(name, given):
    if given is not None:
        return given
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set and no option gives it")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name}={value!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuriq.measure", description=__doc__.split("\n")[0])
    parser.add_argument("mode", choices=["phase", "background", "ripple", "wakeup"])
    parser.add_argument("--dir", default=None, help="the run folder (default SIGNOFF_DIR)")
    parser.add_argument("--phase", type=float, default=None, help="light delay against CLK1 in degrees (default SIGNOFF_PHASE)")
    parser.add_argument("--vdd", type=float, default=None, help="logic high level (default SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set and --dir is not given")
        run(arguments.mode, folder, from_environment("SIGNOFF_PHASE", arguments.phase), from_environment("SIGNOFF_VDD", arguments.vdd))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
