import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mash import mash
from shelter.decode import deck_parameter, main
from shelter.wave import WaveError
from synthetic import build, falling, rising, write

ROOT = Path(__file__).parent.parent


@pytest.fixture
def dc_wave(tmp_path):
    return write(tmp_path / "wave.txt", build(list(mash(np.full(256, 0.25)))))


def settling(time):
    return 0.9 + 0.1 * np.exp(-np.clip(time - falling(1), 0, None) / 1e-6)


def steady(time):
    return np.full_like(time, 0.9)


def wakeup_columns(codes=None, cm1=settling):
    codes = list(mash(np.full(450, 0.9), x1=-0.8, x2=0.6)) if codes is None else codes
    return build(codes, pd_fall=falling(1), extra={"cm1": cm1, "cm2": steady})


@pytest.fixture
def wakeup_wave(tmp_path):
    return write(tmp_path / "wakeup.txt", wakeup_columns())


def test_wakeup_decisions_need_the_phase_columns(wakeup_wave):
    # The record has y, the clock and the common modes, but no pc, p1e, p2 or integrator outputs.
    assert main(["--file", str(wakeup_wave), "wakeup", "--expect", "0.9"]) == 0
    assert main(["--file", str(wakeup_wave), "wakeup", "--expect", "0.9", "--decisions"]) == 1


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_dc_prints_error_and_decode(dc_wave, capsys):
    assert main(["--file", str(dc_wave), "dc", "--expect", "0.25"]) == 0
    assert figures(capsys.readouterr().out) == {"error_pct": "0.0000", "decoded_fs": "0.25000"}
    assert main(["dc", "--expect", "0.2", "--file", str(dc_wave)]) == 0
    assert figures(capsys.readouterr().out)["error_pct"] == "5.0000"


def test_wakeup_prints_five_figures(wakeup_wave, capsys):
    assert main(["--file", str(wakeup_wave), "wakeup", "--expect", "0.9"]) == 0
    results = figures(capsys.readouterr().out)
    assert set(results) == {"error_pct", "decoded_fs", "settled_error_pct", "settled_fs", "cm_settle_us"}
    assert float(results["error_pct"]) < 0.1
    assert float(results["settled_error_pct"]) < 0.1
    # The first end of each phase after the 5 mV crossing, the later of the two
    crossing = falling(1) + 1e-6 * np.log(20)
    ends = [min(edge(k) - 1e-9 for k in range(450) if edge(k) - 1e-9 > crossing) for edge in (rising, falling)]
    assert float(results["cm_settle_us"]) == pytest.approx((max(ends) - falling(1)) * 1e6, abs=1e-3)


def test_module_reads_signoff_dir(dc_wave):
    environment = dict(os.environ, SIGNOFF_DIR=str(dc_wave.parent))
    run = subprocess.run([sys.executable, "-m", "shelter.decode", "dc", "--expect", "0.25"],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 0
    assert "error_pct = 0.0000" in run.stdout


@pytest.mark.parametrize("wave, arguments", [
    (None, ["dc", "--expect", "0.25"]),
    ("missing.txt", ["dc", "--expect", "0.25"]),
    ("wakeup", ["wakeup", "--expect", "0.9", "--cm", "cm3"]),
    ("dc", ["wakeup", "--expect", "0.9"]),
    ("wakeup", ["wakeup", "--deck", "missing.sp"]),
])
def test_failure_exits_nonzero_without_figures(wave, arguments, dc_wave, wakeup_wave, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if wave:
        arguments = ["--file", str({"dc": dc_wave, "wakeup": wakeup_wave}.get(wave, wave))] + arguments
    assert main(arguments) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("arguments", [
    ["dc", "--expect", "nan"],
    ["dc", "--expect", "inf"],
    ["wakeup", "--expect", "-inf"],
    ["dc", "--expect", "0.2x"],
    ["wakeup", "--expect", "0.9", "--settled-length", "0"],
    ["wakeup", "--expect", "0.9", "--settled-length", "-192"],
    ["wakeup", "--expect", "0.9", "--settled-length", "19.2"],
    ["dc"],
    ["wakeup", "--expect", "0.9", "--deck", "benches/wakeup.sp"],
], ids=["nan", "inf", "minus inf", "garbled", "length 0", "negative length", "fractional length",
        "no input", "two inputs"])
def test_bad_option_stops(arguments, dc_wave, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--file", str(dc_wave)] + arguments)
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("expect, settled_error", [("0.9", "10.0000"), ("1", "0.0000"), ("1.1", "10.0000")])
def test_combiner_held_in_reset_misses_the_input(tmp_path, capsys, expect, settled_error):
    path = write(tmp_path / "wave.txt", wakeup_columns(codes=[1] * 450))
    assert main(["--file", str(path), "wakeup", "--expect", expect]) == 0
    results = figures(capsys.readouterr().out)
    assert results["error_pct"] == "0.0000"
    assert results["settled_error_pct"] == settled_error


def test_unknown_bit_in_a_wakeup_record_fails(tmp_path, capsys):
    columns = wakeup_columns()
    time = columns["time"]
    # pd falls in clock 1, so rising edge 300 is clock 298
    held = (time > falling(299) + 1e-9) & (time < falling(300))
    columns["v(y3)"] = np.where(held, 0.9, columns["v(y3)"])
    path = write(tmp_path / "wave.txt", columns)
    assert main(["--file", str(path), "wakeup", "--expect", "0.9"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "y3 at clock 298 is at 0.50 of vdd" in printed.err


def test_pinned_common_mode_fails(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", wakeup_columns(cm1=lambda time: np.full_like(time, 0.2)))
    assert main(["--file", str(path), "wakeup", "--expect", "0.9"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "cm1 settles at 0.2000 V" in printed.err


# INPUT FROM THE BENCH

def deck(tmp_path, lines):
    path = tmp_path / "bench.sp"
    path.write_text("title\n" + "\n".join(lines) + "\n.end\n")
    return path


def test_benches_give_the_inputs_of_their_rows():
    assert deck_parameter(ROOT / "benches/modulator_dc.sp", "vin_fs") == 0.25
    assert deck_parameter(ROOT / "benches/wakeup.sp", "vin_fs") == 0.9


def test_deck_parameter_is_read(tmp_path):
    assert deck_parameter(deck(tmp_path, [".param tclk=1u", ".PARAM VIN_FS = -0.4 other=2"]), "vin_fs") == -0.4
    assert deck_parameter(deck(tmp_path, [".param x_vin_fs=3 vin_fs=0.1"]), "vin_fs") == 0.1


@pytest.mark.parametrize("lines", [
    [],
    ["* .param vin_fs=0.25"],
    [".param vin_fs={0.5/2}"],
    [".param vin_fs=nan"],
    [".param vin_fs=0.25", ".param vin_fs=0.5"],
], ids=["absent", "comment", "expression", "nan", "twice"])
def test_unusable_deck_parameter_raises(tmp_path, lines):
    with pytest.raises(WaveError, match="vin_fs"):
        deck_parameter(deck(tmp_path, lines), "vin_fs")


def test_signoff_parameter_wins_over_the_deck(tmp_path, capsys, monkeypatch):
    path = write(tmp_path / "wave.txt", build(list(mash(np.full(256, -0.5)))))
    bench = deck(tmp_path, [".param vin_fs=0.25"])
    monkeypatch.setenv("SIGNOFF_VIN_FS", "-0.5")
    assert main(["--file", str(path), "dc", "--deck", str(bench)]) == 0
    assert figures(capsys.readouterr().out) == {"error_pct": "0.0000", "decoded_fs": "-0.50000"}
    monkeypatch.delenv("SIGNOFF_VIN_FS")
    assert main(["--file", str(path), "dc", "--deck", str(bench)]) == 0
    assert figures(capsys.readouterr().out)["error_pct"] == "75.0000"


@pytest.mark.parametrize("value", ["nan", "", "0.5V"])
def test_garbled_signoff_parameter_fails(tmp_path, capsys, monkeypatch, dc_wave, value):
    monkeypatch.setenv("SIGNOFF_VIN_FS", value)
    assert main(["--file", str(dc_wave), "dc", "--deck", str(deck(tmp_path, [".param vin_fs=0.25"]))]) == 1
    assert capsys.readouterr().out == ""
