import math
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossed  # noqa: E402

BENCHES = {bench.name: bench for bench in crossed.BENCHES}


def run_folder(tmp_path, bench, case):
    log = tmp_path / "spec" / bench / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / case, log)
    return tmp_path


def test_known_log_gives_its_figures():
    figures = crossed.parse_log((CASES / "crossed_loops.log").read_text())
    assert figures["phase_margin_deg"] == [58.3683, 78.9921, 50.0098]
    assert figures["fine_crossover_mhz"] == [2.347433]
    assert "Doing" not in figures


def test_known_run_is_met(tmp_path):
    folder = run_folder(tmp_path, "loops", "crossed_loops.log")
    output = "loops tt: mb_crossover_hz=7.1716e+05, phase_margin_deg=50.01..78.992 and 7 more\n"
    result = crossed.evaluate(BENCHES["loops"], "tt", 0, output, folder, 1.0)
    assert result.verdict == "met"
    assert result.cells == ["58.37, 78.99, 50.01"]


def test_garbled_or_missing_figures_fail(tmp_path):
    folder = run_folder(tmp_path, "memory", "crossed_memory_garbled.log")
    result = crossed.evaluate(BENCHES["memory"], "tt", 0, "", folder, 1.0)
    assert result.cells == ["unreadable", "nan", "198.2, 206.7", "missing", "unreadable"]
    assert result.failures == ["error_pct unreadable", "stored_na nan", "m3_na missing",
                               "x_ceiling_v unreadable"]
    assert result.verdict.startswith("failed")


def test_run_without_log_fails(tmp_path):
    output = "powerdown tt: ngspice: ERROR: fatal error in ngspice, exit(1); see run.log\n"
    result = crossed.evaluate(BENCHES["powerdown"], "tt", 0, output, tmp_path, 1.0)
    assert "no run log" in result.failures
    assert "current_na missing" in result.failures
    assert "powerdown tt: ngspice: ERROR: fatal error in ngspice, exit(1)" in result.failures


def test_limit_missed_by_a_known_figure():
    figure = BENCHES["comparator"].figures[0]
    judged = crossed.judge(figure, [3.4])
    assert judged.missed and not judged.failure
    assert crossed.judge(figure, [-0.2]).missed
    assert crossed.judge(figure, [math.nan]).failure


def reused_folder(tmp_path, trailer):
    out = tmp_path / "out"
    folder = run_folder(out / "loops" / "tt", "loops", "crossed_loops.log")
    output = "loops tt: phase_margin_deg=50.01..78.992\nrow loop_phase_margin, missed on the schematic: 40 deg\n"
    (folder / "sim.log").write_text("signoff sim ...\n" + output + trailer)
    return out


def test_reused_run_keeps_its_exit_and_time(tmp_path):
    out = reused_folder(tmp_path, "crossed: exit 2 after 75 s\n")
    result = crossed.reused(BENCHES["loops"], "tt", out)
    assert result.seconds == 75
    assert "signoff sim exited with 2" in result.failures


def test_reused_run_without_trailer_takes_its_exit_from_the_rows(tmp_path):
    out = reused_folder(tmp_path, "")
    result = crossed.reused(BENCHES["loops"], "tt", out)
    assert math.isnan(result.seconds)
    assert not any("exited" in failure for failure in result.failures)


def test_unfinished_run_is_not_reused(tmp_path):
    out = tmp_path / "out"
    (out / "loops" / "tt").mkdir(parents=True)
    assert crossed.reused(BENCHES["loops"], "tt", out) is None
