"""Runs the benches that compare whole channels, one ngspice run a channel, and prints their figures.

    python3 -m kuriq.channels background|ripple|wakeup

Icarus can run only one simulation in a process, so a deck cannot hold two
cosimulated sequencers. Each channel is therefore its own run, built from the
cells that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and run in
$SIGNOFF_DIR.
"""

import os
import pathlib
import re
import subprocess
import sys

from kuriq import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIGNALS = "done emit ramp i6 i5 i4 i3 i2 i1 i0 q6 q5 q4 q3 q2 q1 q0"
# the clock and options of benches/phase.sp
CLOCK = "vclkc clkc 0 sin({vdd / 2} {vdd / 2} {1 / conversion_period} 0 0 180)"
OPTIONS = ".options klu trtol=0.25"
CHANNEL = ("xchannel vdda vddd clkc pd emit done ramp i6 i5 i4 i3 i2 i1 i0 q6 q5 q4 q3 q2 q1 q0 channel\n"
           "+ phase={{phase}} background={background} ramp_i={ramp_i} ramp_q={ramp_q}")
# ngspice reports these and carries on with a broken run
BROKEN = re.compile(r"(?m)^(Error|ERROR)\b|mismatched XSPICE|can not be reused|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|^\s*\w+\s*=\s*failed|measure.*failed")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff, or set it by hand")
    return value


def deck(title, body, sequencer, outputs, saved=""):
    """One channel's deck around the cells that signoff gives."""
    lines = [f"KURIQ {title}",
             f'.include "{environment("SIGNOFF_HEADER")}"',
             f'.include "{environment("SIGNOFF_NETLIST")}"',
             f'.include "{ROOT / "circuits" / "kuriq.sp"}"',
             ".include sequencer.sp",
             f'.include "{ROOT / "benches" / "channel.sp"}"',
             f'.include "{ROOT / "benches" / "timing.inc"}"',
             f".param phase={float(os.environ.get('SIGNOFF_PHASE', '30'))}",
             *body,
             f".save {' '.join(f'v({name})' for name in SIGNALS.split())} i(vdda) {saved}",
             ".control", "run",
             f"linearize {' '.join(f'v({name})' for name in SIGNALS.split())}",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {outputs} {' '.join(f'v({name})' for name in SIGNALS.split())}",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sequencer


def simulate(name, text, sequencer):
    """Runs one deck in its own folder under $SIGNOFF_DIR and returns that folder and its log."""
    folder = pathlib.Path(environment("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    build = ROOT / "build" / "rtl" / sequencer
    if not build.is_file():
        raise BenchError(f"{build} is missing: make rtl builds it")
    link = folder / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(build)
    source = (ROOT / "circuits" / "sequencer.sp").read_text()
    (folder / "sequencer.sp").write_text(re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["./cosim.vvp"]', source))
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    broken = BROKEN.search(log)
    if done.returncode != 0 or broken:
        raise BenchError(f"ngspice failed in {folder}: {broken[0] if broken else f'exit code {done.returncode}'}")
    return folder, log


def codes(folder, name):
    vdd = float(environment("SIGNOFF_VDD"))
    return measure.codes(measure.channel(measure.read_waveform(folder / name)), vdd, measure.ramp_steps(), measure.PERIOD)


def awake_body(background):
    return ["vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "vpd pd 0 0", CLOCK,
            CHANNEL.format(background=background, ramp_i="{t_ramp_i_step_short}", ramp_q="{t_ramp_q_step_short}"),
            OPTIONS, ".tran 1n {t_done_short + 30 * conversion_period} 0 1n"]


def background(applied, offset):
    results = {}
    for label, level in (("dark", "{background}"), ("bright", "{background_max}")):
        folder, _ = simulate(label, *deck(f"background: {label}", awake_body(level), "kuriq_cosim_short.vvp", "channel.txt"))
        results[label], _ = measure.report(f"{label}_", *codes(folder, "channel.txt"), applied, offset)
    print(f"shift_deg = {abs(measure.wrap(results['bright'] - results['dark'])):.3f}")


def ripple(applied, offset):
    clean_folder, _ = simulate("clean", *deck("ripple: clean", awake_body("{background}"), "kuriq_cosim_short.vvp", "channel.txt"))
    clean, _ = measure.report("clean_", *codes(clean_folder, "channel.txt"), applied, offset)
    shifts = []
    # the ripple's rising edge comes this many degrees of ripple before the last fine sample closes
    for index, angle in enumerate((0, 45, 90, 135)):
        close = "(t_emit_rise_short - conversion_period)"
        start = f"({close} - {angle} / 360 / ripple_frequency)"
        body = [f".param ripple_start={{{start} - floor({start} * ripple_frequency) / ripple_frequency}}",
                "vdda vdda 0 pulse({vdd - ripple_pp / 2} {vdd + ripple_pp / 2} {ripple_start} {ripple_edge} {ripple_edge}"
                " {0.5 / ripple_frequency - ripple_edge} {1 / ripple_frequency})",
                "vddd vddd 0 pulse({vdd - ripple_pp / 2} {vdd + ripple_pp / 2} {ripple_start} {ripple_edge} {ripple_edge}"
                " {0.5 / ripple_frequency - ripple_edge} {1 / ripple_frequency})"]
        body += awake_body("{background}")[2:]
        folder, _ = simulate(f"ripple_{index}", *deck(f"ripple: {angle} deg", body, "kuriq_cosim_short.vvp", "channel.txt"))
        rippled, _ = measure.report(f"ripple_{index}_", *codes(folder, "channel.txt"), applied, offset)
        shifts.append(measure.wrap(rippled - clean))
        print(f"ripple_{index}_shift_signed_deg = {shifts[-1]:.3f}")
    print(f"shift_deg = {abs(measure.worst(shifts)):.3f}")


def wakeup(applied, offset):
    """A measurement from PD falling against one that starts awake, both on the full wake."""
    values = {}
    for label, falls in (("awake", "0"), ("woken", "{100 * conversion_period}")):
        body = [f".param pd_fall={falls}",
                "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}",
                "vpd pd 0 0" if falls == "0" else "vpd pd 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 0.2n} 0)", CLOCK,
                CHANNEL.format(background="{background}", ramp_i="{t_ramp_i_step + pd_fall}", ramp_q="{t_ramp_q_step + pd_fall}"),
                OPTIONS, ".tran 1n {t_done + pd_fall + 30 * conversion_period} 0 1n",
                ".meas tran emit_rise when v(emit)={vdd / 2} rise=1",
                # net current into X and Cint while both are held at RAMP in the settle step
                ".meas tran held avg i(v.xchannel.vramp) from={t_emit_rise + 40 * conversion_period + pd_fall} to={t_cint_open + pd_fall}",
                ".meas tran pd_fall_time param='pd_fall'"]
        folder, log = simulate(label, *deck(f"wakeup: {label}", body, "kuriq_cosim.vvp", "channel.txt", "i(v.xchannel.vramp)"))
        for name in ("emit_rise", "held", "pd_fall_time"):
            found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
            if not found:
                raise BenchError(f"{folder}/run.log: no value for {name}")
            values[f"{label}_{name}"] = float(found[1])
        values[f"{label}_folder"] = folder
    measure.settled(values["awake_emit_rise"], values["woken_emit_rise"], values["awake_held"], values["woken_held"],
                    values["woken_pd_fall_time"], measure.PERIOD, values["woken_folder"] / "channel.txt",
                    float(environment("SIGNOFF_VDD")), applied, offset)


def main(argv=None):
    mode = (argv or sys.argv[1:] or [""])[0]
    benches = {"background": background, "ripple": ripple, "wakeup": wakeup}
    try:
        if mode not in benches:
            raise BenchError(f"usage: python3 -m kuriq.channels {'|'.join(benches)}")
        benches[mode](float(os.environ.get("SIGNOFF_PHASE", "30")), measure.trim_offset())
    except (BenchError, measure.MeasureError) as error:
        print(f"channels: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
