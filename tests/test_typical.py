from pathlib import Path

import numpy as np
import pytest

from mash import mash
from shelter.decode import main, row_limit, verdict
from shelter.progress import clocks_done, watch
from shelter.wave import WaveError
from synthetic import build, write

ROOT = Path(__file__).parent.parent


# LAST LINE

def test_passing_run_gives_every_figure():
    line, passed = verdict(0.25, {"decoded_fs": "0.24979", "error_pct": "0.0215"}, 1.0, "dc_error_tt")
    assert line == "DC input +0.25 FS: decoded +0.24979 FS, error 0.0215 %FS, limit 1 %FS (dc_error_tt), PASS"
    assert passed


@pytest.mark.parametrize("error, passed", [("0.9999", True), ("1.0000", True), ("1.0001", False), ("2.0000", False)])
def test_error_is_held_to_the_limit(error, passed):
    line, result = verdict(-0.5, {"decoded_fs": "-0.49", "error_pct": error}, 1.0, "dc_error_tt")
    assert result is passed
    assert line.startswith(f"DC input -0.5 FS: decoded -0.49000 FS, error {error} %FS")
    assert line.endswith("PASS" if passed else "FAIL")


def test_failed_signoff_sim_fails_a_good_decode():
    line, passed = verdict(0.25, {"decoded_fs": "0.25", "error_pct": "0.0000"}, 1.0, "dc_error_tt",
                           signoff_failed=True)
    assert not passed
    assert line.endswith("FAIL (signoff sim failed, see above)")


def test_missing_decode_or_limit_fails():
    line, passed = verdict(0.25, None, 1.0, "dc_error_tt")
    assert (line, passed) == ("DC input +0.25 FS: no decode, limit 1 %FS (dc_error_tt), FAIL (see above)", False)
    line, passed = verdict(0.25, {"decoded_fs": "0.25", "error_pct": "0.0000"}, None, "dc_error_tt")
    assert not passed
    assert "no limit (dc_error_tt)" in line


def test_row_limit_is_read_from_the_locked_file():
    assert row_limit(ROOT / "signoff/modulator.limits.toml", "dc_error_tt") == 1.0


@pytest.mark.parametrize("text", [
    "",
    '[[spec]]\nname = "other"\nmax = 1\n',
    '[[spec]]\nname = "dc_error_tt"\nmin = 1\n',
    '[[spec]]\nname = "dc_error_tt"\nmax = true\n',
    '[[spec]]\nname = "dc_error_tt"\nmax = "1"\n',
    '[[spec]]\nname = "dc_error_tt"\nmax = 1\n[[spec]]\nname = "dc_error_tt"\nmax = 2\n',
    '[[spec]\nname = "dc_error_tt"\n',
], ids=["empty", "other row", "no max", "boolean", "text", "twice", "garbled"])
def test_unusable_limit_raises(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(WaveError):
        row_limit(path, "dc_error_tt")
    with pytest.raises(WaveError, match="cannot read"):
        row_limit(tmp_path / "missing.toml", "dc_error_tt")


@pytest.fixture
def dc_wave(tmp_path):
    return write(tmp_path / "wave.txt", build(list(mash(np.full(256, 0.25)))))


def test_decode_ends_with_its_verdict(dc_wave, capsys):
    arguments = ["--file", str(dc_wave), "dc", "--row", "dc_error_tt", "--limits",
                 str(ROOT / "signoff/modulator.limits.toml")]
    assert main(arguments + ["--expect", "0.25"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "DC input +0.25 FS: decoded +0.25000 FS, error 0.0000 %FS, limit 1 %FS (dc_error_tt), PASS"

    assert main(arguments + ["--expect", "0.2"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith("error 5.0000 %FS, limit 1 %FS (dc_error_tt), FAIL")

    assert main(arguments + ["--expect", "0.25", "--signoff-failed"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith("FAIL (signoff sim failed, see above)")


def test_missing_wave_still_ends_with_a_verdict(tmp_path, capsys):
    assert main(["--file", str(tmp_path / "missing.txt"), "dc", "--expect", "0.25", "--row", "dc_error_tt",
                 "--limits", str(ROOT / "signoff/modulator.limits.toml")]) == 1
    printed = capsys.readouterr()
    assert printed.out == "DC input +0.25 FS: no decode, limit 1 %FS (dc_error_tt), FAIL (see above)\n"
    assert "missing.txt: no such file" in printed.err


def test_verdict_needs_the_input_as_a_number(dc_wave):
    with pytest.raises(SystemExit) as stop:
        main(["--file", str(dc_wave), "dc", "--deck", "benches/modulator_dc.sp", "--row", "dc_error_tt"])
    assert stop.value.code == 2


# PROGRESS

def test_clock_count_is_the_highest_printed():
    assert clocks_done("") == 0
    assert clocks_done("combiner: clock 32\ncombiner: clock 64\n") == 64
    assert clocks_done("combiner: clock 64\ncombiner: clock 32\n") == 64
    assert clocks_done("xcombiner: clock 96\ncombiner: clock 128 more\n* combiner: clock 160\n") == 0


class Run:
    """A signoff sim run folder whose log grows at given polls, watched on a fake clock."""

    def __init__(self, folder, growth, polls):
        self.folder, self.growth, self.polls = Path(folder), growth, polls
        self.poll, self.lines = 0, []

    def alive(self):
        return self.poll < self.polls

    def sleep(self, seconds):
        self.poll += 1
        if self.poll in self.growth:
            log = self.folder / "spec/modulator_dc/tt_vin_fs_0.25/run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            with open(log, "a") as stream:
                stream.write(self.growth[self.poll])

    def clock(self):
        return 60.0 * self.poll

    def watch(self):
        watch(self.folder, "modulator_dc", 256, self.alive, say=self.lines.append, clock=self.clock,
              sleep=self.sleep, quiet=300)
        return self.lines


def test_watcher_reports_the_log_and_each_new_count(tmp_path):
    run = Run(tmp_path, {2: "Circuit: * run at tt\n", 3: "combiner: clock 32\n",
                         5: "combiner: clock 64\ncombiner: clock 96\n"}, polls=7)
    log = tmp_path / "spec/modulator_dc/tt_vin_fs_0.25/run.log"
    assert run.watch() == [f"modulator_dc: ngspice log in {log}",
                           "modulator_dc: clock 32 of 256, 3 min",
                           "modulator_dc: clock 96 of 256, 5 min"]


def test_quiet_run_is_reported_every_five_minutes(tmp_path):
    assert Run(tmp_path, {}, polls=11).watch() == [
        "modulator_dc: still running, no ngspice log yet, 5 min",
        "modulator_dc: still running, no ngspice log yet, 10 min"]
    assert Run(tmp_path / "second", {1: "combiner: clock 32\n"}, polls=7).watch() == [
        f"modulator_dc: ngspice log in {tmp_path}/second/spec/modulator_dc/tt_vin_fs_0.25/run.log",
        "modulator_dc: clock 32 of 256, 1 min",
        "modulator_dc: still running, clock 32 of 256, 6 min"]
