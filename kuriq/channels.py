"""Runs the benches that compare whole channels, one ngspice run a channel, and prints their figures.

    python3 -m kuriq.channels background|ripple|wakeup

Icarus can run only one simulation in a process, so a deck cannot hold two
cosimulated sequencers. Each channel is therefore its own run, built from the
cells that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and run in
its own folder under $SIGNOFF_DIR. The runs of a bench are started together,
each as one single-threaded ngspice process.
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


def deck(title, body, sequencer, outputs, saved="", measures=()):
    """One channel's deck around the cells that signoff gives, with control-mode measures run before linearize."""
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
             *measures,
             f"linearize {' '.join(f'v({name})' for name in SIGNALS.split())}",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {outputs} {' '.join(f'v({name})' for name in SIGNALS.split())}",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sequencer


def prepare(name, text, sequencer):
    """One deck's own folder under $SIGNOFF_DIR, with its sequencer and deck written."""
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
    return folder


def simulate(runs):
    """Runs the decks {name: (text, sequencer)} as concurrent ngspice processes and returns {name: (folder, log)}."""
    folders = {name: prepare(name, *run) for name, run in runs.items()}
    started = {}
    try:
        # output goes to files, because a full pipe would stall a run while another is waited on
        for name, folder in folders.items():
            with open(folder / "run.out", "w") as out, open(folder / "run.err", "w") as err:
                started[name] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=err)
        exits = {name: process.wait() for name, process in started.items()}
    finally:
        for process in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()

    results, failures = {}, []
    for name, folder in folders.items():
        log = (folder / "run.out").read_text(errors="replace") + (folder / "run.err").read_text(errors="replace")
        (folder / "run.log").write_text(log)
        (folder / "run.out").unlink()
        (folder / "run.err").unlink()
        broken = BROKEN.search(log)
        if exits[name] != 0 or broken:
            failures.append(f"ngspice failed in {folder}: {broken[0] if broken else f'exit code {exits[name]}'}")
        results[name] = folder, log
    if failures:
        raise BenchError("; ".join(failures))
    return results


def codes(folder, name):
    vdd = float(environment("SIGNOFF_VDD"))
    return measure.codes(measure.channel(measure.read_waveform(folder / name)), vdd, measure.ramp_steps(), measure.PERIOD)


def awake_body(background):
    return ["vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "vpd pd 0 0", CLOCK,
            CHANNEL.format(background=background, ramp_i="{t_ramp_i_step_short}", ramp_q="{t_ramp_q_step_short}"),
            OPTIONS, ".tran 1n {t_done_short + 30 * conversion_period} 0 1n"]


def background(applied, offset):
    runs = {label: deck(f"background: {label}", awake_body(level), "kuriq_cosim_short.vvp", "channel.txt")
            for label, level in (("dark", "{background}"), ("bright", "{background_max}"))}
    done = simulate(runs)
    results = {}
    for label, (folder, _) in done.items():
        results[label], _ = measure.report(f"{label}_", *codes(folder, "channel.txt"), applied, offset)
    print(f"shift_deg = {abs(measure.wrap(results['bright'] - results['dark'])):.3f}")


def ripple(applied, offset):
    runs = {"clean": deck("ripple: clean", awake_body("{background}"), "kuriq_cosim_short.vvp", "channel.txt")}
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
        runs[f"ripple_{index}"] = deck(f"ripple: {angle} deg", body, "kuriq_cosim_short.vvp", "channel.txt")
    done = simulate(runs)

    clean, _ = measure.report("clean_", *codes(done["clean"][0], "channel.txt"), applied, offset)
    shifts = []
    for index in range(4):
        rippled, _ = measure.report(f"ripple_{index}_", *codes(done[f"ripple_{index}"][0], "channel.txt"), applied, offset)
        shifts.append(measure.wrap(rippled - clean))
        print(f"ripple_{index}_shift_signed_deg = {shifts[-1]:.3f}")
    print(f"shift_deg = {abs(measure.worst(shifts)):.3f}")


def cint_gate(netlist, channel):
    """The instance paths of one integrator's CINT gate, in the schematic or the extracted core."""
    text = pathlib.Path(netlist).read_text().lower()
    if f"xint{channel} " in text:
        return [f"xint{channel}.xwrn", f"xint{channel}.xwrp"], f"xint{channel}.top"
    # the extracted core is flat, with the schematic's net names joined by underscores
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and words[5].endswith(("nfet_01v8", "pfet_01v8")):
            drain, gate, source = words[1:4]
            if {drain, source} == {f"xint{channel}_top", "ramp"} and gate in (f"xint{channel}_cint_t", f"xint{channel}_cint_b"):
                found.append((words[5], words[0]))
    if sorted(model for model, _ in found) != ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]:
        raise SystemExit(f"the CINT gate of channel {channel} is not found in {netlist}")
    return [name for _, name in sorted(found)], f"xint{channel}_top"


def held(channel):
    """Vectors to save and control lines that measure the current from RAMP into one integrator in the settle step."""
    gates, top = cint_gate(environment("SIGNOFF_NETLIST"), channel)
    core = "xchannel.xdut.xcore"
    currents = [f"@m.{core}.{gates[0]}.msky130_fd_pr__nfet_01v8[id]", f"@m.{core}.{gates[1]}.msky130_fd_pr__pfet_01v8[id]"]
    saved = [f"v({core}.{top})", *currents]
    # the kit's [id] is the channel current in whichever direction it flows, so the sign is taken from the
    # voltage across the gate
    measures = [f"let held_{channel}_current = (2 * (v(ramp) gt v({core}.{top})) - 1) * ({currents[0]} + {currents[1]})",
                f"meas tran held_{channel} avg held_{channel}_current from=$&settle_start to=$&settle_stop"]
    return saved, measures


def wakeup(applied, offset):
    """A measurement from PD falling against one that starts awake, both on the full wake."""
    runs = {}
    for label, falls in (("awake", "0"), ("woken", "{100 * conversion_period}")):
        body = [f".param pd_fall={falls}",
                "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}",
                "vpd pd 0 0" if falls == "0" else "vpd pd 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 0.2n} 0)", CLOCK,
                CHANNEL.format(background="{background}", ramp_i="{t_ramp_i_step + pd_fall}", ramp_q="{t_ramp_q_step + pd_fall}"),
                OPTIONS, ".tran 1n {t_done + pd_fall + 30 * conversion_period} 0 1n",
                ".meas tran emit_rise when v(emit)={vdd / 2} rise=1",
                # X and Cint are both held at RAMP in the settle step
                ".csparam settle_start={t_emit_rise + 40 * conversion_period + pd_fall}",
                ".csparam settle_stop={t_cint_open + pd_fall}",
                ".meas tran pd_fall_time param='pd_fall'"]
        saved, measures = [], []
        for channel in "iq":
            vectors, lines = held(channel)
            saved += vectors
            measures += lines
        runs[label] = deck(f"wakeup: {label}", body, "kuriq_cosim.vvp", "channel.txt", " ".join(saved), measures)
    done = simulate(runs)

    values = {}
    for label, (folder, log) in done.items():
        for name in ("emit_rise", "held_i", "held_q", "pd_fall_time"):
            found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
            if not found:
                raise BenchError(f"{folder}/run.log: no value for {name}")
            values[f"{label}_{name}"] = float(found[1])
        values[f"{label}_folder"] = folder
    measure.settled(values["awake_emit_rise"], values["woken_emit_rise"],
                    (values["awake_held_i"], values["awake_held_q"]), (values["woken_held_i"], values["woken_held_q"]),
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
