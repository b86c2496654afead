import math
import pathlib
import shutil

import pytest

from kuriq import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8


@pytest.fixture(autouse=True)
def case_files(monkeypatch):
    monkeypatch.setattr(measure, "TIMING", CASES / "timing.inc")
    monkeypatch.setattr(measure, "TRIM", CASES / "trim_zero.toml")


def run(capsys, mode, folder, phase):
    status = measure.main([mode, "--dir", str(folder), "--phase", str(phase), "--vdd", str(VDD)])
    output = capsys.readouterr()
    values = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, output.err


def one_channel(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "channel.txt")
    return tmp_path


@pytest.mark.parametrize("phase", [30, 120, 210, 300])
def test_known_phase_in_each_quadrant(tmp_path, capsys, phase):
    status, values, _ = run(capsys, "phase", one_channel(tmp_path, f"phase_{phase}.txt"), phase)
    assert status == 0
    assert values["error_deg"] < 1.0
    assert abs(values["phase_deg"] - phase) < 1.0
    assert abs(values["amplitude_lsb"] - 40) < 1.0


def test_codes_follow_cosine_and_sine(tmp_path, capsys):
    _, values, _ = run(capsys, "phase", one_channel(tmp_path, "phase_120.txt"), 120)
    assert values["i_code"] == -20
    assert values["q_code"] == 35


def test_swapped_i_and_q_is_an_error(tmp_path, capsys):
    _, values, _ = run(capsys, "phase", one_channel(tmp_path, "phase_30_swapped.txt"), 30)
    assert abs(values["error_deg"] - 30) < 1.0


def test_flipped_sign_is_an_error(tmp_path, capsys):
    _, values, _ = run(capsys, "phase", one_channel(tmp_path, "phase_30_flipped.txt"), 30)
    assert abs(values["error_deg"] - 60) < 1.0


def test_trim_is_subtracted(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(measure, "TRIM", CASES / "trim_ten.toml")
    _, values, _ = run(capsys, "phase", one_channel(tmp_path, "phase_210.txt"), 200)
    assert abs(values["untrimmed_deg"] - 10) < 1.0
    assert values["error_deg"] < 1.0


@pytest.mark.parametrize("case, says", [("phase_30_truncated.txt", "truncated"), ("phase_30_garbled.txt", "garbled")])
def test_broken_waveform_fails(tmp_path, capsys, case, says):
    status, values, error = run(capsys, "phase", one_channel(tmp_path, case), 30)
    assert status == 1
    assert "error_deg" not in values
    assert says in error


@pytest.mark.parametrize("case, says", [("rail_q_high.txt", "Q channel reads the rail code 63"),
                                        ("rail_i_low.txt", "I channel reads the rail code -64")])
def test_rail_code_fails(tmp_path, capsys, case, says):
    status, values, error = run(capsys, "phase", one_channel(tmp_path, case), 30)
    assert status == 1
    assert values == {}
    assert says in error


def test_rail_code_fails_background(tmp_path, capsys):
    shutil.copy(CASES / "phase_30.txt", tmp_path / "background_low.txt")
    shutil.copy(CASES / "rail_q_high.txt", tmp_path / "background_high.txt")
    status, values, error = run(capsys, "background", tmp_path, 30)
    assert status == 1
    assert "shift_deg" not in values
    assert "Q channel reads the rail code 63" in error


def test_rail_code_fails_ripple(tmp_path, capsys):
    shutil.copy(CASES / "phase_30.txt", tmp_path / "ripple_clean.txt")
    shutil.copy(CASES / "shift_small.txt", tmp_path / "ripple_0.txt")
    shutil.copy(CASES / "rail_i_low.txt", tmp_path / "ripple_1.txt")
    status, values, error = run(capsys, "ripple", tmp_path, 30)
    assert status == 1
    assert "shift_deg" not in values
    assert "I channel reads the rail code -64" in error


def test_missing_file_fails(tmp_path, capsys):
    status, values, error = run(capsys, "phase", tmp_path, 30)
    assert status == 1
    assert values == {}
    assert "no such file" in error


def test_missing_trim_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(measure, "TRIM", tmp_path / "absent.toml")
    status, _, error = run(capsys, "phase", one_channel(tmp_path, "phase_30.txt"), 30)
    assert status == 1
    assert "trim" in error


def test_ramp_out_of_step_fails(tmp_path, capsys, monkeypatch):
    moved = tmp_path / "timing.inc"
    moved.write_text(".param seq_hold = 9\n.param seq_convert = 136\n.param seq_ramp = 128\n")
    monkeypatch.setattr(measure, "TIMING", moved)
    status, _, error = run(capsys, "phase", one_channel(tmp_path, "phase_30.txt"), 30)
    assert status == 1
    assert "RAMP stepped" in error


def test_undecided_bit_fails():
    time = [0.0, 1e-9, 2e-9]
    with pytest.raises(measure.MeasureError, match="undecided"):
        measure.level(time, [0.9, 0.9, 0.9], 1e-9, VDD)


def test_twos_complement():
    assert measure.signed([0, 1, 1, 1, 1, 1, 1]) == 63
    assert measure.signed([1, 0, 0, 0, 0, 0, 0]) == -64
    assert measure.signed([1, 1, 1, 1, 1, 1, 1]) == -1


def test_wrap():
    assert measure.wrap(190) == pytest.approx(-170)
    assert measure.wrap(-190) == pytest.approx(170)
    assert measure.wrap(180) == pytest.approx(180)
    assert measure.wrap(-180) == pytest.approx(180)


@pytest.mark.parametrize("values", [[1.0, -3.0], [-3.0, 1.0]])
def test_worst_in_either_order(values):
    assert measure.worst(values) == -3.0


@pytest.mark.parametrize("first, second", [("shift_small.txt", "shift_large.txt"), ("shift_large.txt", "shift_small.txt")])
def test_ripple_takes_the_largest_shift(tmp_path, capsys, first, second):
    shutil.copy(CASES / "phase_30.txt", tmp_path / "ripple_clean.txt")
    shutil.copy(CASES / first, tmp_path / "ripple_0.txt")
    shutil.copy(CASES / second, tmp_path / "ripple_1.txt")
    status, values, _ = run(capsys, "ripple", tmp_path, 30)
    assert status == 0
    expected = measure.wrap(measure.phase_deg(values["ripple_1_i_code"], values["ripple_1_q_code"]) - values["clean_phase_deg"])
    if first == "shift_large.txt":
        expected = measure.wrap(measure.phase_deg(values["ripple_0_i_code"], values["ripple_0_q_code"]) - values["clean_phase_deg"])
    assert values["shift_deg"] == pytest.approx(abs(expected), abs=1e-3)
    assert 8 < values["shift_deg"] < 12


@pytest.mark.parametrize("low, high", [("phase_30.txt", "shift_large.txt"), ("shift_large.txt", "phase_30.txt")])
def test_background_shift_either_way(tmp_path, capsys, low, high):
    shutil.copy(CASES / low, tmp_path / "background_low.txt")
    shutil.copy(CASES / high, tmp_path / "background_high.txt")
    status, values, _ = run(capsys, "background", tmp_path, 30)
    assert status == 0
    assert 8 < values["shift_deg"] < 12


def test_missing_rippled_run_fails(tmp_path, capsys):
    shutil.copy(CASES / "phase_30.txt", tmp_path / "ripple_clean.txt")
    status, _, error = run(capsys, "ripple", tmp_path, 30)
    assert status == 1
    assert "no rippled run" in error


def test_phase_of_codes():
    assert measure.phase_deg(0, 40) == pytest.approx(90)
    assert measure.phase_deg(-40, 0) == pytest.approx(180)
    assert measure.phase_deg(20, -20) == pytest.approx(315)
    with pytest.raises(measure.MeasureError):
        measure.phase_deg(0, 0)
    assert math.isclose(measure.phase_deg(35, 20), math.degrees(math.atan2(20, 35)))


def test_instance_prefix_is_found(tmp_path, capsys):
    shutil.copy(CASES / "prefixed_120.txt", tmp_path / "background_low.txt")
    shutil.copy(CASES / "phase_120.txt", tmp_path / "background_high.txt")
    status, values, _ = run(capsys, "background", tmp_path, 120)
    assert status == 0
    assert values["dark_i_code"] == -20
    assert values["shift_deg"] == pytest.approx(0)


def wakeup_folder(tmp_path, woken_held_i, woken_held_q, waveform="phase_30.txt"):
    shutil.copy(CASES / waveform, tmp_path / "wakeup_woken.txt")
    (tmp_path / "run.log").write_text(
        "awake_emit_rise     =  2.00500e-06 at=  2.00500e-06\n"
        "woken_emit_rise     =  3.00500e-06 at=  3.00500e-06\n"
        "awake_held_i        =  -1.00000e-10 from=  1.0e-06 to=  2.0e-06\n"
        "awake_held_q        =  -1.00000e-10 from=  1.0e-06 to=  2.0e-06\n"
        f"woken_held_i        =  {woken_held_i:.5e} from=  2.0e-06 to=  3.0e-06\n"
        f"woken_held_q        =  {woken_held_q:.5e} from=  2.0e-06 to=  3.0e-06\n"
        "pd_fall_time = 1.000000e-06\n"
        "cycle_time = 1.000000e-08\n")
    return tmp_path


def test_wakeup_time_when_settled(tmp_path, capsys):
    status, values, _ = run(capsys, "wakeup", wakeup_folder(tmp_path, -1.5e-10, -0.6e-10), 30)
    assert status == 0
    assert values["time_us"] == pytest.approx(1.995, abs=1e-3)
    assert values["stored_difference_i_na"] == pytest.approx(-0.05, abs=1e-3)
    assert values["stored_difference_q_na"] == pytest.approx(0.04, abs=1e-3)


@pytest.mark.parametrize("held", [-2.2e-10, 0.2e-10])
def test_wakeup_unsettled_gives_no_time(tmp_path, capsys, held):
    status, values, error = run(capsys, "wakeup", wakeup_folder(tmp_path, held, held), 30)
    assert status == 1
    assert "time_us" not in values
    assert "not settled" in error


def test_wakeup_missing_measure_fails(tmp_path, capsys):
    folder = wakeup_folder(tmp_path, -1e-10, -1e-10)
    (folder / "run.log").write_text("awake_emit_rise = 2e-6\n")
    status, _, error = run(capsys, "wakeup", folder, 30)
    assert status == 1
    assert "no value" in error


def test_wakeup_rail_code_fails(tmp_path, capsys):
    status, values, error = run(capsys, "wakeup", wakeup_folder(tmp_path, -1e-10, -1e-10, "rail_q_high.txt"), 30)
    assert status == 1
    assert "time_us" not in values
    assert "Q channel reads the rail code 63" in error


def settled(awake_held, woken_held):
    measure.settled(2.005e-6, 3.005e-6, awake_held, woken_held, 1e-6, 1e-8, CASES / "phase_30.txt", VDD, 30, 0.0)


def test_settled_in_both_channels_gives_time(capsys):
    settled((0.5e-9, -0.5e-9), (0.55e-9, -0.42e-9))
    assert "time_us = 1.9950" in capsys.readouterr().out


@pytest.mark.parametrize("awake, woken, off, fine", [
    ((0.0, 0.0), (0.3e-9, 0.05e-9), "I", "Q"),
    ((0.0, 0.0), (0.05e-9, -0.3e-9), "Q", "I"),
    ((1e-9, -1e-9), (1.3e-9, -0.96e-9), "I", "Q"),
    ((1e-9, -1e-9), (0.98e-9, -1.3e-9), "Q", "I"),
])
def test_one_channel_off_is_not_settled(capsys, awake, woken, off, fine):
    with pytest.raises(measure.MeasureError, match="not settled") as raised:
        settled(awake, woken)
    assert f"the {off} channel" in str(raised.value)
    assert f"the {fine} channel" not in str(raised.value)
    assert "time_us" not in capsys.readouterr().out


def test_opposite_errors_do_not_cancel(capsys):
    with pytest.raises(measure.MeasureError, match="not settled") as raised:
        settled((0.0, 0.0), (0.3e-9, -0.3e-9))
    assert "the I channel's memory stores 0.300 nA" in str(raised.value)
    assert "the Q channel's memory stores -0.300 nA" in str(raised.value)
    output = capsys.readouterr().out
    assert "stored_difference_i_na = 0.3000" in output
    assert "stored_difference_q_na = -0.3000" in output
    assert "time_us" not in output
