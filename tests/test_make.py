import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
TOOLS = ["signoff", "ngspice", "iverilog", "vvp", "klayout", "magic", "netgen", "openroad", "yosys"]


def script(path, body):
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


def files(root):
    """Every file under root with its size and time, links left unfollowed.

    Python's byte-code caches are left out, as git ignores them.
    """
    return {str(path.relative_to(root)): (path.lstat().st_size, path.lstat().st_mtime_ns)
            for path in root.rglob("*")
            if (not path.is_dir() or path.is_symlink()) and "__pycache__" not in path.parts}


class Project:
    """A copy of what make reads, with tools on PATH that only log their calls and fail."""

    def __init__(self, tmp_path):
        self.root = tmp_path / "project"
        for name in ["Makefile", "mk", "shelter", "rtl", "benches/combiner_progress.sv", "layout/integ1.py",
                     "doc/plots.py", "signoff/modulator.limits.toml"]:
            source, target = ROOT / name, self.root / name
            target.parent.mkdir(parents=True, exist_ok=True)
            if source.is_dir():
                shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
            else:
                shutil.copy2(source, target)
        self.tools = tmp_path / "tools"
        self.tools.mkdir()
        self.calls = tmp_path / "calls"
        for tool in TOOLS:
            script(self.tools / tool, f'echo "$0 $*" >> {self.calls}; exit 1')

        # Set-up that passes every check, for the tests to spoil one part at a time
        (tmp_path / "kit/sky130A/libs.tech").mkdir(parents=True)
        (tmp_path / "flow").mkdir()
        (tmp_path / "flow/Makefile").write_text("all:\n")
        self.variables = {
            "PDK_ROOT": str(tmp_path / "kit"),
            "FLOW_HOME": str(tmp_path / "flow"),
            "PYTHON_EXE": str(script(tmp_path / "layout-python", "exit 0")),
        }
        self.home = tmp_path / "home"
        self.home.mkdir()

    def make(self, *arguments, unset=(), **variables):
        environment = {"PATH": f"{self.tools}{os.pathsep}{os.environ['PATH']}", "HOME": str(self.home)}
        environment.update({name: value for name, value in self.variables.items() if name not in unset})
        environment.update(variables)
        command = ["make", "-C", str(self.root), "--no-print-directory", f"SYSTEM_PYTHON={sys.executable}",
                   *arguments]
        return subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=120)

    def refuses(self, *arguments, unset=(), **variables):
        """The make run's stderr, once it has failed without a tool call or a changed file."""
        before = files(self.root)
        done = self.make(*arguments, unset=unset, **variables)
        assert done.returncode != 0
        assert not self.calls.exists(), self.calls.read_text()
        assert files(self.root) == before
        assert "stopped before the first step" in done.stderr
        return done.stderr


@pytest.fixture
def project(tmp_path):
    return Project(tmp_path)


# INPUT LEVEL

@pytest.mark.parametrize("vin, reason", [
    ("abc", "VIN=abc is not a number"),
    ("", "VIN is empty"),
    ("nan", "VIN=nan is not a finite number"),
    ("2", "VIN=2 is outside the input range"),
    ("-1.5", "VIN=-1.5 is outside the input range"),
    ("0.25 0.5", "VIN=0.25 0.5 is not a number"),
    ("0.25'; touch injected; '", "is not a number"),
])
def test_bad_vin_stops_typical_before_anything_runs(project, vin, reason):
    error = project.refuses("typical", f"VIN={vin}")
    assert reason in error
    assert "Give VIN in FS units from -1 to 1" in error
    assert not (project.root / "injected").exists()


def test_bad_vin_from_the_environment_is_refused(project):
    assert "VIN=abc is not a number" in project.refuses("typical", VIN="abc")


def test_each_input_has_its_own_run_folder(project):
    for vin, folder in [("+.50", "vin_fs_0.5"), ("-0.5", "vin_fs_-0.5"), ("1e-3", "vin_fs_0.001")]:
        done = project.make("-n", "typical", f"VIN={vin}")
        assert done.returncode == 0, done.stderr
        assert f"--out build/typical/{folder}" in done.stdout
    assert not project.calls.exists()


def test_good_set_up_reaches_the_first_tool(project):
    done = project.make("typical", "VIN=-0.5")
    assert done.returncode != 0
    assert "stopped before the first step" not in done.stderr
    assert project.calls.read_text().startswith(f"{project.tools}/iverilog ")


# SET-UP VARIABLES

@pytest.mark.parametrize("goal, unset, variables, text", [
    ("all", ["PYTHON_EXE"], {}, "PYTHON_EXE is not set"),
    ("all", [], {"PYTHON_EXE": "python3"}, "PYTHON_EXE=python3 would run build/venv's Python"),
    ("typical", ["PDK_ROOT"], {}, "PDK_ROOT is not set"),
    ("layout", [], {"PDK_ROOT": "nokit"}, "PDK_ROOT=nokit holds no sky130A kit"),
    ("logic", ["FLOW_HOME"], {}, "FLOW_HOME is not set"),
    ("test", [], {"FLOW_HOME": "noflow"}, "FLOW_HOME=noflow holds no OpenROAD flow"),
], ids=["no layout python", "venv python", "no kit", "wrong kit", "no flow", "wrong flow"])
def test_missing_variable_is_named(project, goal, unset, variables, text):
    assert text in project.refuses(goal, unset=unset, **variables)


def test_layout_python_without_klayout_is_named(project, tmp_path):
    python = script(tmp_path / "plain-python", "echo \"ModuleNotFoundError: No module named 'klayout'\" >&2; exit 1")
    error = project.refuses("all", PYTHON_EXE=str(python))
    assert f"PYTHON_EXE={python} cannot import klayout (ModuleNotFoundError: No module named 'klayout')" in error


def test_missing_system_python_is_named(project, tmp_path):
    before = files(project.root)
    done = project.make("all", f"SYSTEM_PYTHON={tmp_path / 'missing-python'}")
    assert done.returncode != 0
    assert f"SYSTEM_PYTHON={tmp_path / 'missing-python'} did not run the set-up checks" in done.stderr
    assert not project.calls.exists()
    assert files(project.root) == before


# PLOT INPUTS

def plots_module():
    specification = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_missing_run_folder_stops_plots_before_any_png(tmp_path, capsys):
    output = tmp_path / "plots"
    assert plots_module().main(["--only", "wakeup", "--wakeup", str(tmp_path / "wakeup/tt"),
                                "--out", str(output)]) == 1
    error = capsys.readouterr().err
    assert f"the run folder {tmp_path}/wakeup/tt does not exist" in error
    assert "(make signoff) writes it" in error
    assert error.splitlines()[-1] == "plots.py: no PNG written"
    assert not output.exists()


def test_every_missing_input_is_named_with_its_command(tmp_path, capsys):
    (tmp_path / "integ1").mkdir()
    (tmp_path / "integ1/wave.txt").write_text("time v(clk)\n")
    arguments = ["--check", "--spectrum", str(tmp_path / "sine.txt"), "--levels", str(tmp_path / "levels.txt"),
                 "--histograms", str(tmp_path / "histogram.txt"), "--integ1", str(tmp_path / "integ1"),
                 "--wakeup", str(tmp_path / "wakeup"), "--timing", str(tmp_path / "power"),
                 "--out", str(tmp_path / "plots")]
    assert plots_module().main(arguments) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == [
        f"plots.py: {tmp_path}/sine.txt does not exist, and make model-sndr writes it",
        f"plots.py: {tmp_path}/levels.txt does not exist, and make model-sndr writes it",
        f"plots.py: {tmp_path}/histogram.txt does not exist, and make model-sndr writes it",
        f"plots.py: {tmp_path}/integ1/run.log does not exist, and signoff run signoff/integ1.toml "
        "(or make layout) writes it",
        f"plots.py: the run folder {tmp_path}/wakeup does not exist, and the whole sign-off of "
        "signoff/modulator.toml (make signoff) writes it, or PLOT_FLAGS='--wakeup FOLDER' names another wakeup run",
        f"plots.py: the run folder {tmp_path}/power does not exist, and signoff sim sweeps/sweeps.toml "
        "power --corner tt writes it, or PLOT_FLAGS='--timing FOLDER' names another power run",
        "plots.py: no PNG written"]
    assert not (tmp_path / "plots").exists()


def test_make_plots_checks_before_it_installs_matplotlib(project):
    (project.root / "build").mkdir()
    (project.root / "build/venv").symlink_to(ROOT / "build/venv")
    before = files(project.root)
    done = project.make("plots", "PLOT_FLAGS=--wakeup build/none")
    assert done.returncode != 0
    assert "the run folder build/none does not exist" in done.stderr
    assert "pip install" not in done.stdout
    assert not project.calls.exists()
    assert files(project.root) == before


def test_png_is_written_only_when_its_bytes_change(tmp_path):
    write_changed = plots_module().write_changed
    path = tmp_path / "plot.png"
    assert write_changed(path, b"first")
    stamp = path.stat().st_mtime_ns
    assert not write_changed(path, b"first")
    assert path.stat().st_mtime_ns == stamp
    assert write_changed(path, b"second")
    assert path.read_bytes() == b"second"
    assert sorted(tmp_path.iterdir()) == [path]


def test_same_inputs_give_the_same_png(tmp_path, capsys):
    levels = tmp_path / "levels.txt"
    levels.write_text("level_dbfs sndr_db\n-80 10\n-40 50\n-6 80\n")
    arguments = ["--only", "sndr_level", "--levels", str(levels), "--out", str(tmp_path / "plots")]
    plots = plots_module()
    assert plots.main(arguments) == 0
    first = (tmp_path / "plots/sndr_level.png").read_bytes()
    assert plots.main(arguments) == 0
    assert (tmp_path / "plots/sndr_level.png").read_bytes() == first
    assert capsys.readouterr().out.splitlines()[-1].endswith("sndr_level.png unchanged")


def test_garbled_input_leaves_every_png(tmp_path, capsys):
    levels = tmp_path / "levels.txt"
    levels.write_text("level_dbfs sndr_db\n-80 10\n-40 50\n")
    histogram = tmp_path / "histogram.txt"
    histogram.write_text("garbled\n")
    output = tmp_path / "plots"
    assert plots_module().main(["--only", "sndr_level", "histograms", "--levels", str(levels),
                                "--histograms", str(histogram), "--out", str(output)]) == 1
    assert capsys.readouterr().err.splitlines()[-1] == "plots.py: no PNG written"
    assert not output.exists()
