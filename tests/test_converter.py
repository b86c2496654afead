import pathlib
import shutil

import pytest

from kuriq import converter, measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
VDD = 1.8


@pytest.fixture(autouse=True)
def case_files(monkeypatch):
    monkeypatch.setattr(measure, "TIMING", CASES / "timing.inc")


def run(capsys, folder):
    status = converter.main(["--dir", str(folder), "--vdd", str(VDD)])
    output = capsys.readouterr()
    values = dict(line.split(" = ") for line in output.out.splitlines())
    return status, {name: float(value) for name, value in values.items()}, output.err


def folder(tmp_path, log="converter_run.log", waveform="converter_channel.txt"):
    shutil.copy(CASES / log, tmp_path / "run.log")
    shutil.copy(CASES / waveform, tmp_path / "channel.txt")
    return tmp_path


def test_known_inputs_give_their_codes(tmp_path, capsys):
    status, values, _ = run(capsys, folder(tmp_path))
    assert status == 0
    assert values["lsb_mv"] == pytest.approx(4.0)
    assert values["i_ideal_lsb"] == pytest.approx(-55.0)
    assert values["q_ideal_lsb"] == pytest.approx(30.1)
    assert values["i_code"] == -55
    assert values["q_code"] == 30
    assert values["i_error_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert values["q_error_lsb"] == pytest.approx(-0.1, abs=1e-3)
    assert values["error_lsb"] == pytest.approx(0.1, abs=1e-3)
    assert values["i_sharing"] == pytest.approx(220.0 / 349.8, abs=1e-4)


def test_flipped_sign_misses(tmp_path, capsys):
    _, values, _ = run(capsys, folder(tmp_path, waveform="converter_flipped.txt"))
    assert values["i_error_lsb"] == pytest.approx(110.0, abs=1e-3)
    assert values["error_lsb"] == pytest.approx(110.0, abs=1e-3)


def test_ramp_from_the_package(monkeypatch):
    counts = measure.timing(CASES / "timing.inc") | {"seq_ramp": 64}
    assert converter.lsb(counts) == pytest.approx(8e-3)
    with pytest.raises(measure.MeasureError, match="not one of each"):
        converter.signs(counts | {"seq_q_sign": -1})


def test_ramp_matches_the_channel_bench():
    text = (ROOT / "benches" / "channel.sp").read_text()
    assert f"vmid={converter.VMID:g}" in text
    assert f"{{vmid - {converter.RAMP_STEP:g}}}" in text
    assert f"{{vmid + {converter.RAMP_STEP:g}}}" in text


@pytest.mark.parametrize("log, waveform, says", [("converter_missing.log", "converter_channel.txt", "no value for q_input_mv"),
                                                 ("converter_run.log", "phase_30_garbled.txt", "garbled"),
                                                 ("converter_run.log", "phase_30_truncated.txt", "truncated")])
def test_broken_run_fails(tmp_path, capsys, log, waveform, says):
    status, values, error = run(capsys, folder(tmp_path, log, waveform))
    assert status == 1
    assert values == {}
    assert says in error


def test_missing_waveform_fails(tmp_path, capsys):
    shutil.copy(CASES / "converter_run.log", tmp_path / "run.log")
    status, values, error = run(capsys, tmp_path)
    assert status == 1
    assert "no such file" in error
