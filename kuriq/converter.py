"""Reads a run of the converter bench and prints, for each channel, the code that the ramp gives its
comparator input and the code that the sequencer returned.

    python3 -m kuriq.converter [--dir DIR] [--vdd V]

The ramp defines the code. RAMP steps from VMID to VMID - RAMP_STEP and rises by 2 * RAMP_STEP over
seq_ramp cycles, so one LSB is 2 * RAMP_STEP / seq_ramp (4 mV) at the comparator input, and the ideal
code of an input V is sign * (V - VMID) / LSB, with the package's sign of each channel.
"""

import argparse
import os
import sys

from kuriq import measure

# the ramp of benches/channel.sp
VMID = 0.8
RAMP_STEP = 0.256
# a code within this of the ideal one is met
TOLERANCE_LSB = 0.5
CHANNELS = ("i", "q")
SHARING_FLOOR_MV = 10


def lsb(counts):
    try:
        return 2 * RAMP_STEP / counts["seq_ramp"]
    except KeyError:
        raise measure.MeasureError("the timing include has no seq_ramp") from None


def signs(counts):
    try:
        found = {"i": counts["seq_i_sign"], "q": counts["seq_q_sign"]}
    except KeyError as error:
        raise measure.MeasureError(f"the timing include has no {error}") from None
    if sorted(found.values()) != [-1, 1]:
        raise measure.MeasureError(f"the channel signs {found} are not one of each")
    return found


def ideal(input_mv, sign, step):
    """The code of an input voltage (mV against VMID), before rounding."""
    return sign * input_mv * 1e-3 / step


def compare(logged, codes, counts):
    """{name: value} of figures for each channel from the deck's measures and the codes read."""
    step = lsb(counts)
    sign = signs(counts)
    figures = {"lsb_mv": step * 1e3}
    for channel, code in zip(CHANNELS, codes):
        level = logged[f"{channel}_level_mv"]
        plate = logged[f"{channel}_plate_mv"]
        applied = logged[f"{channel}_input_mv"]
        expected = ideal(applied, sign[channel], step)
        figures |= {f"{channel}_level_mv": level,
                    f"{channel}_plate_mv": plate,
                    f"{channel}_input_mv": applied,
                    f"{channel}_precharge_mv": logged[f"{channel}_precharge_mv"],
                    f"{channel}_ideal_lsb": expected,
                    f"{channel}_code": code,
                    f"{channel}_error_lsb": code - expected}
        # the ratio means nothing for a plate near VMID
        if abs(plate) >= SHARING_FLOOR_MV:
            figures[f"{channel}_sharing"] = applied / plate
    figures["error_lsb"] = abs(measure.worst([figures[f"{channel}_error_lsb"] for channel in CHANNELS]))
    return figures


def read(folder, vdd):
    names = [f"{channel}_{name}" for channel in CHANNELS for name in ("level_mv", "plate_mv", "input_mv", "precharge_mv")]
    logged = measure.logged(folder, names)
    codes = measure.read_channel(folder, "channel.txt", vdd)
    return compare(logged, codes, measure.timing())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuriq.converter", description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=None, help="the run folder (default SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="logic high level (default SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR is not set and --dir is not given")
        figures = read(folder, measure.from_environment("SIGNOFF_VDD", arguments.vdd))
    except measure.MeasureError as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
