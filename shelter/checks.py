import importlib.util
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

# Make runs this module with SYSTEM_PYTHON before build/venv exists. It keeps to the standard
# library and to Python 3.7, so that it can still refuse an old SYSTEM_PYTHON by name.

ROOT = Path(__file__).resolve().parent.parent
VENV_STAMP = ROOT / "build/venv/installed"
VENV_PYTHON = (3, 12)   # numpy 2.5.5 in build/venv
VIN_RANGE = (-1.0, 1.0)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
KIT = "sky130A"

NEEDS = {
    "all": ["venv", "klayout"],
    "gds": ["klayout"],
    "pytest": ["venv", "klayout"],
    "typical": ["vin", "venv", "klayout", "kit"],
    "test": ["venv", "klayout", "kit", "flow"],
    "signoff": ["venv", "klayout", "kit", "flow"],
    "corners": ["venv", "klayout", "kit"],
    "mismatch": ["venv", "klayout", "kit"],
    "model-sndr": ["venv", "klayout", "kit"],
    "layout": ["venv", "klayout", "kit"],
    "logic": ["venv", "klayout", "kit", "flow"],
    "plots": ["venv"],
}


class SetupError(Exception):
    """A set-up variable that a target cannot run with."""


# INPUT LEVEL

def input_level(text):
    """VIN in FS units as a plain finite number from -1 to 1, with -0 read as 0."""
    low, high = VIN_RANGE
    expected = f"Give VIN in FS units from {low:g} to {high:g} (make typical VIN=-0.5)."
    if text is None or not text.strip():
        raise SetupError(f"VIN is empty. {expected}")
    if not NUMBER.fullmatch(text):
        if text.strip().lstrip("+-").lower() in ("nan", "inf", "infinity"):
            raise SetupError(f"VIN={text} is not a finite number. {expected}")
        raise SetupError(f"VIN={text} is not a number. {expected}")
    value = float(text) + 0.0
    if not math.isfinite(value):
        raise SetupError(f"VIN={text} is not a finite number. {expected}")
    if not low <= value <= high:
        raise SetupError(f"VIN={text} is outside the input range. {expected}")
    return value


# TOOLS AND KIT

def required(variables, name, purpose):
    value = variables.get(name)
    if value is None:
        raise SetupError(f"{name} is not set. It must name {purpose}.")
    if not value.strip():
        raise SetupError(f"{name} is empty. It must name {purpose}.")
    return value


def kit(variables):
    root = required(variables, "PDK_ROOT", f"the folder that holds the {KIT} kit")
    tech = Path(root) / KIT / "libs.tech"
    if not tech.is_dir():
        raise SetupError(f"PDK_ROOT={root} holds no {KIT} kit ({tech} is missing).")


def flow(variables):
    home = required(variables, "FLOW_HOME", "the OpenROAD flow scripts' folder, which holds their Makefile")
    makefile = Path(home) / "Makefile"
    if not makefile.is_file():
        raise SetupError(f"FLOW_HOME={home} holds no OpenROAD flow ({makefile} is missing).")


def klayout(variables):
    purpose = "a Python that imports the klayout module, for the layout scripts"
    python = required(variables, "PYTHON_EXE", purpose)
    try:
        command = shlex.split(python)
    except ValueError as error:
        raise SetupError(f"PYTHON_EXE={python} cannot be read as a command ({error}).") from None

    # The recipes put build/venv/bin first on PATH, where a bare python3 is the venv's.
    if re.fullmatch(r"python[\d.]*", command[0]):
        raise SetupError(f"PYTHON_EXE={python} would run build/venv's Python in the recipes. "
                         f"Give its full path (command -v {command[0]}).")
    try:
        done = subprocess.run(command + ["-c", "import klayout.db, klayout.lay"],
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    except OSError as error:
        reason = error.strerror or str(error)
        raise SetupError(f"PYTHON_EXE={python} does not run ({reason}). It must name {purpose}.") from None
    except subprocess.TimeoutExpired:
        raise SetupError(f"PYTHON_EXE={python} did not import klayout within a minute.") from None
    if done.returncode:
        lines = done.stderr.strip().splitlines() or [f"exit code {done.returncode}"]
        raise SetupError(f"PYTHON_EXE={python} cannot import klayout ({lines[-1]}). It must name {purpose}.")


def venv(variables):
    """SYSTEM_PYTHON, the interpreter running this check, must be able to make build/venv."""
    if VENV_STAMP.exists():
        return
    name = f"SYSTEM_PYTHON={variables.get('SYSTEM_PYTHON', sys.executable)}"
    version = ".".join(map(str, sys.version_info[:2]))
    if sys.version_info[:2] < VENV_PYTHON:
        wanted = ".".join(map(str, VENV_PYTHON))
        raise SetupError(f"{name} is Python {version}, and build/venv needs {wanted} or later for numpy.")
    if importlib.util.find_spec("ensurepip") is None:
        raise SetupError(f"{name} has no ensurepip module, so it cannot make build/venv "
                         "(Debian and Ubuntu ship it in python3-venv).")


CHECKS = {"vin": lambda variables: input_level(variables.get("VIN")), "venv": venv,
          "klayout": klayout, "kit": kit, "flow": flow}


# COMMAND LINE

def problems(goals, variables):
    """The refusals for these goals, each once, and the outputs that make reads back."""
    unknown = [goal for goal in goals if goal not in NEEDS]
    if unknown:
        return [f"no set-up check is known for the goal {unknown[0]}"], []
    needed = []
    for goal in goals:
        needed += [need for need in NEEDS[goal] if need not in needed]
    found, outputs = [], []
    for need in needed:
        try:
            value = CHECKS[need](variables)
        except SetupError as error:
            found.append(str(error))
            continue
        if need == "vin":
            outputs.append(f"vin={value!r}")
    return found, outputs


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    goals = [word for word in arguments if "=" not in word]
    variables = dict(word.split("=", 1) for word in arguments if "=" in word)
    found, outputs = problems(goals, variables)
    for problem in found:
        print(f"make: {problem}", file=sys.stderr)
    if found:
        return 1
    for line in outputs:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
