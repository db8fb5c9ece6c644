import sys

import pytest

from shelter import checks
from shelter.checks import SetupError, input_level, main, problems


# INPUT LEVEL

@pytest.mark.parametrize("text, value", [
    ("0.25", 0.25), ("-0.5", -0.5), ("+.5", 0.5), ("1", 1.0), ("-1", -1.0), ("-1.0", -1.0),
    ("1e-1", 0.1), ("-2.5E-1", -0.25), ("0", 0.0),
])
def test_input_level_in_range_is_read(text, value):
    assert input_level(text) == value


def test_minus_zero_reads_as_zero():
    assert repr(input_level("-0")) == "0.0"


@pytest.mark.parametrize("text, reason", [
    ("abc", "is not a number"), ("0.2x", "is not a number"), ("0x1", "is not a number"),
    ("1_0", "is not a number"), ("0.25 0.5", "is not a number"), ("1,5", "is not a number"),
    ("nan", "is not a finite number"), ("-inf", "is not a finite number"),
    ("1e999", "is not a finite number"), ("2", "outside the input range"),
    ("-1.0001", "outside the input range"), ("", "is empty"), ("  ", "is empty"), (None, "is empty"),
])
def test_bad_input_level_names_vin_and_its_range(text, reason):
    with pytest.raises(SetupError) as refusal:
        input_level(text)
    message = str(refusal.value)
    assert message.startswith("VIN")
    assert reason in message
    assert "from -1 to 1" in message


# KIT, FLOW AND LAYOUT PYTHON

@pytest.fixture
def kit_root(tmp_path):
    (tmp_path / "kit/sky130A/libs.tech").mkdir(parents=True)
    return tmp_path / "kit"


def test_kit_is_found(kit_root):
    checks.kit({"PDK_ROOT": str(kit_root)})


@pytest.mark.parametrize("variables, text", [
    ({}, "PDK_ROOT is not set"),
    ({"PDK_ROOT": ""}, "PDK_ROOT is empty"),
    ({"PDK_ROOT": "nokit"}, "PDK_ROOT=nokit holds no sky130A kit"),
])
def test_missing_kit_names_pdk_root(variables, text, tmp_path):
    if variables.get("PDK_ROOT"):
        variables = {"PDK_ROOT": str(tmp_path / variables["PDK_ROOT"])}
        text = text.replace("nokit", str(tmp_path / "nokit"))
    with pytest.raises(SetupError, match=text):
        checks.kit(variables)


def test_flow_needs_its_makefile(tmp_path):
    with pytest.raises(SetupError, match="FLOW_HOME is not set"):
        checks.flow({})
    with pytest.raises(SetupError, match="holds no OpenROAD flow"):
        checks.flow({"FLOW_HOME": str(tmp_path)})
    (tmp_path / "Makefile").write_text("all:\n")
    checks.flow({"FLOW_HOME": str(tmp_path)})


def script(path, body):
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


def test_layout_python_must_import_klayout(tmp_path):
    good = script(tmp_path / "with-klayout", "exit 0")
    checks.klayout({"PYTHON_EXE": good})
    bad = script(tmp_path / "without-klayout",
                 "echo \"ModuleNotFoundError: No module named 'klayout'\" >&2; exit 1")
    with pytest.raises(SetupError, match=r"cannot import klayout \(ModuleNotFoundError: No module named 'klayout'\)"):
        checks.klayout({"PYTHON_EXE": bad})


@pytest.mark.parametrize("python, text", [
    (None, "PYTHON_EXE is not set"),
    ("", "PYTHON_EXE is empty"),
    ("python3", "PYTHON_EXE=python3 would run build/venv's Python"),
    ("python3.13 -I", "would run build/venv's Python"),
    ("'", "cannot be read as a command"),
    ("missing-python", "does not run"),
])
def test_unusable_layout_python_is_named(python, text, tmp_path):
    variables = {} if python is None else {"PYTHON_EXE": python}
    if python == "missing-python":
        variables["PYTHON_EXE"] = str(tmp_path / python)
    with pytest.raises(SetupError, match=text):
        checks.klayout(variables)


def test_venv_needs_a_recent_python_with_ensurepip(tmp_path, monkeypatch):
    monkeypatch.setattr(checks, "VENV_STAMP", tmp_path / "installed")
    checks.venv({"SYSTEM_PYTHON": "/usr/bin/python3"})
    monkeypatch.setattr(checks, "VENV_PYTHON", (sys.version_info[0] + 1, 0))
    with pytest.raises(SetupError, match=r"SYSTEM_PYTHON=/usr/bin/python3 is Python 3\.\d+, and build/venv needs"):
        checks.venv({"SYSTEM_PYTHON": "/usr/bin/python3"})
    monkeypatch.setattr(checks, "VENV_PYTHON", (3, 0))
    monkeypatch.setattr(checks.importlib.util, "find_spec", lambda name: None)
    with pytest.raises(SetupError, match="has no ensurepip module"):
        checks.venv({"SYSTEM_PYTHON": "/usr/bin/python3"})

    # A built venv needs nothing more of SYSTEM_PYTHON.
    (tmp_path / "installed").touch()
    checks.venv({"SYSTEM_PYTHON": "/usr/bin/python3"})


# GOALS

def test_every_failure_is_reported_once(tmp_path):
    found, outputs = problems(["typical", "layout"], {"VIN": "abc", "PDK_ROOT": str(tmp_path / "nokit")})
    assert outputs == []
    assert [line.split()[0] for line in found] == ["VIN=abc", "PYTHON_EXE", f"PDK_ROOT={tmp_path}/nokit"]


def test_goals_check_only_what_they_need(kit_root, tmp_path):
    python = script(tmp_path / "with-klayout", "exit 0")
    variables = {"VIN": "2", "PYTHON_EXE": python, "PDK_ROOT": str(kit_root)}
    assert problems(["layout"], variables) == ([], [])
    assert problems(["logic"], variables)[0] == [
        "FLOW_HOME is not set. It must name the OpenROAD flow scripts' folder, which holds their Makefile."]
    assert problems(["plots"], {}) == ([], [])
    assert problems(["clean"], {})[0] == ["no set-up check is known for the goal clean"]


def test_typical_gives_the_input_back(kit_root, tmp_path, capsys):
    python = script(tmp_path / "with-klayout", "exit 0")
    arguments = ["typical", "VIN=-.50", f"PYTHON_EXE={python}", f"PDK_ROOT={kit_root}"]
    assert main(arguments) == 0
    assert capsys.readouterr().out == "vin=-0.5\n"


def test_refusals_go_to_stderr(capsys):
    assert main(["typical", "VIN=abc"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.splitlines()[0].startswith("make: VIN=abc is not a number.")
