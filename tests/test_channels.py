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
