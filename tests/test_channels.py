import pytest

from kuriq import channels

GOOD = "{title}\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 1u\n.meas tran level avg v(a)\n.control\nrun\nquit\n.endc\n.end\n"
BROKEN = "{title}\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 1u\n.meas tran level avg v(absent)\n.control\nrun\nquit\n.endc\n.end\n"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "cosim.vvp").write_text("")
    (root / "circuits").mkdir()
    (root / "circuits" / "sequencer.sp").write_text('.model seq d_cosim simulation="ivlng" sim_args=["cosim.vvp"]\n')
    monkeypatch.setattr(channels, "ROOT", root)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    return tmp_path / "runs"


def test_runs_give_their_own_logs(bench):
    done = channels.simulate({name: (GOOD.format(title=name), "cosim.vvp") for name in ("first", "second", "third")})
    assert list(done) == ["first", "second", "third"]
    for name, (folder, log) in done.items():
        assert folder == bench / name
        assert "level" in log
        assert (folder / "run.log").read_text() == log
        assert 'sim_args=["./cosim.vvp"]' in (folder / "sequencer.sp").read_text()


def test_every_broken_run_is_reported(bench):
    runs = {"clean": (GOOD.format(title="clean"), "cosim.vvp"),
            "ripple_0": (BROKEN.format(title="ripple_0"), "cosim.vvp"),
            "ripple_1": (GOOD.format(title="ripple_1"), "cosim.vvp"),
            "ripple_2": (BROKEN.format(title="ripple_2"), "cosim.vvp")}
    with pytest.raises(channels.BenchError) as raised:
        channels.simulate(runs)
    message = str(raised.value)
    assert str(bench / "ripple_0") in message
    assert str(bench / "ripple_2") in message
    assert str(bench / "clean") not in message
    assert str(bench / "ripple_1") not in message


def test_missing_sequencer_build_fails(bench):
    with pytest.raises(channels.BenchError, match="make rtl"):
        channels.simulate({"clean": (GOOD.format(title="clean"), "absent.vvp")})


# CINT gate lookup

EXTRACTED = """.subckt core VDDA VSS RAMP CINT
X7 xq xintq_xhold_t RAMP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X11 xintq_top xintq_cint_t RAMP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X12 RAMP xintq_cint_b xintq_top vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X40 xinti_top xinti_cint_b RAMP vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X41 RAMP xinti_cint_t xinti_top VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X42 xinti_top xinti_cint_b xinti_top VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends core
"""


def test_cint_gate_found_in_extracted_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert channels.cint_gate(netlist, "i") == (["x41", "x40"], "xinti_top")
    assert channels.cint_gate(netlist, "q") == (["x11", "x12"], "xintq_top")


def test_cint_gate_found_in_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core VDDA VSS\nxinti VDDA VSS vddq xi RAMP CMPIN JOIN CINT XHOLD MUXI integrator\n.ends core\n")
    assert channels.cint_gate(netlist, "i") == (["xinti.xwrn", "xinti.xwrp"], "xinti.top")


def test_cint_gate_missing_half_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("X12 RAMP xintq_cint_b", "X12 RAMP xintq_join_b"))
    with pytest.raises(SystemExit):
        channels.cint_gate(netlist, "q")
