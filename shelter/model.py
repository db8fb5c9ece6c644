import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .clock import read_codes
from .decode import decode
from .ratios import ratios, sequence_samples
from .spectrum import BAND, DC_BINS, RATE, sndr_db
from .stages import decision_figures, fit_stage1, fit_stage2
from .wave import WaveError, read_wave

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "modulator.sv"

BOLTZMANN = 1.380649e-23
FULL_SCALE_V = 1.0          # vrefp - vrefn, differential
P2_NS = 190.0               # half a clock less the non-overlap gaps
RECORD_CLOCKS = 65536
SINE_CYCLES = 67            # 2.62 kHz, so the second and third harmonics fall in band
SINE_DBFS = -6.0
AGREEMENT_INPUT_FS = -0.382   # y does not repeat within the decode, unlike at +0.25 FS
AGREEMENT_CLOCKS = 256

# BLOCK DECKS
# Each deck is run as a plain deck bench would be: the corner's header, the cells, then the body.
BLOCK_DECKS = {
    "ota_offset": ("benches/ota_offset.sp", ["ota1_offset_mv", "ota2_offset_mv"]),
    "model_ota": ("benches/model_ota.sp",
                  ["ota1_gain_db", "ota2_gain_db", "ota1_loop_mhz", "ota2_loop_mhz",
                   "ota1_white_nv", "ota1_flicker_k"]),
    "model_comparators": ("benches/model_comparators.sp",
                          ["comparator1_offset_mv", "comparator2_offset_mv"]),
    "model_capacitors": ("benches/model_capacitors.sp", ["cs1_pf", "cs2_pf"]),
    "charge_ratio": ("benches/charge_ratio.sp", []),
}
TRANSISTOR_DECK = ("benches/modulator_dc.sp", [])
INPUT_PARAMETER = "vin_fs"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error\b|.*\berror:)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SIMULATOR_IMAGE = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.IGNORECASE)
PARAMETER_LINE = re.compile(r"^\s*\.param\s", re.IGNORECASE)


class BenchError(RuntimeError):
    """A block simulation or a model run that failed or printed no figure."""


# DECKS

def compose(deck, header, netlist, root=ROOT, parameters=None):
    """A deck with the corner's header and the cells ahead of its body.

    Includes under $ROOT are read in, because ngspice does not expand $ROOT, and a
    cell that the netlist defines is not read a second time from circuit/. Each of
    parameters replaces the value of the one .param assignment of its name.
    """
    defined = {name.lower() for name in SUBCIRCUIT.findall(Path(netlist).read_text())}

    def body(path):
        lines = []
        for line in Path(path).read_text().splitlines():
            match = INCLUDE.match(line)
            if match and "$ROOT" in match[1]:
                included = Path(match[1].replace("$ROOT", str(root)))
                if included.parent.name == "circuit" and included.stem.lower() in defined:
                    continue
                lines.extend(body(included))
            else:
                lines.append(line.replace("$ROOT", str(root)))
        return lines

    title, *rest = body(root / deck)
    rest = set_parameters(rest, parameters or {}, deck)
    return "\n".join([title, f".include {header}", f".include {netlist}", *rest]) + "\n"


def set_parameters(lines, values, deck):
    """Lines with each named .param assignment given a new value.

    A name that no .param line sets, or that two set, raises, so that a deck
    edited under the bench cannot quietly run at its own value.
    """
    lines = list(lines)
    for name, value in values.items():
        assignment = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*[^\s,]+", re.IGNORECASE)
        found = [(index, match) for index, line in enumerate(lines) if PARAMETER_LINE.match(line)
                 for match in assignment.finditer(line)]
        if len(found) != 1:
            raise BenchError(f"{deck}: {len(found)} .param assignments of {name}, expected one")
        index, match = found[0]
        line = lines[index]
        lines[index] = f"{line[:match.start()]}{name}={value:.10g}{line[match.end():]}"
    return lines


def local_images(text, work):
    """Copy each d_cosim image into the run folder and name it there.

    ngspice lowercases a model's parameters, so an image under a path with capitals
    (a clone in /tmp/ci.iPe2) is not found. A lowercase name in the folder is safe.
    """
    count = 0

    def copy(match):
        nonlocal count
        count += 1
        name = f"cosim{count}.vvp"
        shutil.copyfile(match[2], Path(work) / name)
        return f"{match[1]}./{name}{match[3]}"

    return SIMULATOR_IMAGE.sub(copy, text)


def figures(text):
    """Every 'name = number' line of an ngspice log, the last one of a name winning."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def simulate(name, deck, needed, folder, header, netlist, parameters=None):
    """Run one deck in folder/name and return its figures."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    text = compose(deck, header, netlist, parameters=parameters)
    (work / "run.sp").write_text(local_images(text, work))
    with open(work / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (work / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR.match(line)]
    if status or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {work / 'run.log'}")
    found = figures(text)
    missing = [figure for figure in needed if figure not in found]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in {work / 'run.log'}")
    bad = [figure for figure in needed if not math.isfinite(found[figure])]
    if bad:
        raise BenchError(f"{name}: {', '.join(bad)} is not finite")
    return {figure: found[figure] for figure in needed}, work


def coefficients(x1, x2, v1, v2):
    """Stage coefficients fitted over the charge-ratio record, the reference being 1 V."""
    stage1 = -fit_stage1(x1, v1)
    x1_gain, v1_gain, v2_gain = fit_stage2(x1, x2, v1, v2)
    return {"fit_b1": stage1, "fit_a2": x1_gain, "fit_d2": -v1_gain, "fit_b2": -v2_gain}


def charge_ratio_figures(wave):
    """The model's coefficients and the capacitor ratios of the charge-ratio record.

    The ratios are those that python3 -m shelter.ratios prints for the same deck, so
    row e1_product_mismatch can read them here without a second run of each sample.
    """
    samples = sequence_samples(wave)
    return {**coefficients(*samples), **ratios(*samples)}


def measure_blocks(folder, header, netlist):
    measured = {}
    for name, (deck, needed) in BLOCK_DECKS.items():
        found, work = simulate(name, deck, needed, folder, header, netlist)
        measured.update(found)
        if name == "charge_ratio":
            measured.update(charge_ratio_figures(read_wave(work / "wave.txt")))
    return measured


# PARAMETERS

def closed_loop_transfer(gain, switched):
    """Share of the charge that reaches Ci with an OTA of finite DC gain."""
    return 1.0 / (1.0 + (1.0 + switched) / gain)


def settling_error(loop_mhz, p2_ns=P2_NS):
    """Linear settling left at the end of p2, one pole at the loop's crossover."""
    return math.exp(-2 * math.pi * loop_mhz * 1e6 * p2_ns * 1e-9)


def sampled_noise_v2(capacitance_pf, kelvin):
    """Differential kT/C of one sampling capacitor a side, both phases: 4kT/C."""
    return 4 * BOLTZMANN * kelvin / (capacitance_pf * 1e-12)


def ota_noise_v2(white_nv, loop_mhz):
    """White OTA input noise sampled at the end of p2, noise bandwidth pi/2 times the crossover."""
    return (white_nv * 1e-9) ** 2 * math.pi / 2 * loop_mhz * 1e6


def in_band_noise(parameters, clocks=RECORD_CLOCKS):
    """Input-referred noise power in band, full scale squared: the white part's share of
    fs/2, and K/f from the record's lowest measured bin to the band edge."""
    lowest = DC_BINS * RATE / clocks
    return (parameters["noise1"] ** 2 * 2 * BAND / RATE
            + parameters["flicker1"] * math.log(BAND / lowest))


def model_parameters(measured, celsius):
    """Model inputs in full-scale units from the block figures.

    The fitted coefficients already carry the OTA's finite-gain loss and any
    incomplete settling, so both are divided out here and the model applies them.
    """
    kelvin = celsius + 273.15
    gain1 = 10 ** (measured["ota1_gain_db"] / 20)
    gain2 = 10 ** (measured["ota2_gain_db"] / 20)
    settling1 = settling_error(measured["ota1_loop_mhz"])
    settling2 = settling_error(measured["ota2_loop_mhz"])
    stage1 = measured["fit_b1"]
    stage2 = measured["fit_a2"] + measured["fit_d2"] + measured["fit_b2"]
    loss1 = closed_loop_transfer(gain1, stage1) * (1 - settling1)
    loss2 = closed_loop_transfer(gain2, stage2) * (1 - settling2)
    white1 = (sampled_noise_v2(measured["cs1_pf"], kelvin)
              + ota_noise_v2(measured["ota1_white_nv"], measured["ota1_loop_mhz"]))
    return {
        "a1": stage1 / loss1,
        "b1": stage1 / loss1,
        "gain1": gain1,
        "settling1": settling1,
        "offset1": measured["ota1_offset_mv"] * 1e-3 / FULL_SCALE_V,
        "threshold1": measured["comparator1_offset_mv"] * 1e-3 / FULL_SCALE_V,
        "noise1": math.sqrt(white1) / FULL_SCALE_V,
        "flicker1": measured["ota1_flicker_k"] / FULL_SCALE_V ** 2,
        "a2": measured["fit_a2"] / loss2,
        "d2": measured["fit_d2"] / loss2,
        "b2": measured["fit_b2"] / loss2,
        "gain2": gain2,
        "settling2": settling2,
        "offset2": measured["ota2_offset_mv"] * 1e-3 / FULL_SCALE_V,
        "threshold2": measured["comparator2_offset_mv"] * 1e-3 / FULL_SCALE_V,
        "noise2": math.sqrt(sampled_noise_v2(measured["cs2_pf"], kelvin)) / FULL_SCALE_V,
    }


# MODEL

def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not on PATH")
    program = Path(folder) / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program),
                             str(MODEL_SOURCE)], capture_output=True, text=True)
    if result.returncode or result.stderr.strip():
        raise BenchError(f"iverilog: {result.stderr.strip() or 'failed'}")
    return program


def run_model(program, record, parameters):
    """Run the compiled model and return its record as a dict of columns."""
    arguments = [f"+{name}={value:.10g}" if isinstance(value, float) else f"+{name}={value}"
                 for name, value in parameters.items()]
    result = subprocess.run(["vvp", "-n", str(program), f"+record={record}", *arguments],
                            capture_output=True, text=True)
    if result.returncode or "error" in result.stdout.lower():
        raise BenchError(f"vvp: {(result.stdout + result.stderr).strip()[-400:]}")
    return read_record(record)


def read_record(path):
    """A per-clock record of the model: clock u x1 x2 v1 v2 y."""
    names = ["clock", "u", "x1", "x2", "v1", "v2", "y"]
    try:
        with open(path) as file:
            header = file.readline().split()
            if header != names:
                raise BenchError(f"{path}: header {header}, expected {names}")
            table = np.loadtxt(file, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    if table.shape[1] != len(names) or len(table) < 2:
        raise BenchError(f"{path}: {len(table)} rows of {table.shape[1]} columns, "
                         f"expected two or more of {len(names)}")
    record = dict(zip(names, table.T))
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    if np.any(record["clock"] != np.arange(len(table))):
        raise BenchError(f"{path}: clocks do not count up from 0 in steps of 1")
    if not (np.all(np.abs(record["v1"]) == 1) and np.all(np.abs(record["v2"]) == 1)):
        raise BenchError(f"{path}: v1 or v2 holds values other than +1 and -1")
    if np.any(record["y"] != np.round(record["y"])):
        raise BenchError(f"{path}: y holds values that are not whole numbers")
    return record


def sine_run(amplitude_dbfs=SINE_DBFS, clocks=RECORD_CLOCKS, cycles=SINE_CYCLES):
    return {"clocks": clocks, "cycles": cycles, "amplitude": 10 ** (amplitude_dbfs / 20),
            "level": 0.0}


# BENCHES

def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run through signoff") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} is not a number") from None


def print_figures(values, style=".6g"):
    for name, value in values.items():
        print(f"{name} = {value:{style}}")


def merged(*groups):
    """One dict of figures; a name in two groups raises, because signoff judges every
    value printed under a name and a row would read the wrong one."""
    figures = {}
    for group in groups:
        repeated = sorted(set(figures) & set(group))
        if repeated:
            raise BenchError(f"figure {', '.join(repeated)} printed twice")
        figures.update(group)
    return figures


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} {float(value)!r}\n" for name, value in parameters.items()))


def read_parameters(path):
    parameters = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected a name and a value")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return parameters


def corner_parameters():
    """The block figures and the model's parameters at signoff's corner and sample."""
    folder, header, netlist, celsius = environment()
    measured = measure_blocks(folder, header, netlist)
    parameters = model_parameters(measured, celsius)
    write_parameters(Path(folder) / "parameters.txt", parameters)
    return folder, header, netlist, measured, parameters


def sndr_figures(measured, parameters, record):
    noise = in_band_noise(parameters)
    summary = {"x1_peak": np.abs(record["x1"]).max(), "x2_peak": np.abs(record["x2"]).max(),
               "noise_uv": math.sqrt(noise) * FULL_SCALE_V * 1e6,
               "noise_dr_db": 10 * math.log10(0.5 / noise), "sndr_db": sndr_db(record["y"])}
    return merged(measured, parameters, summary)


def sndr_bench():
    folder, _, _, measured, parameters = corner_parameters()
    program = compile_model(folder)
    record = run_model(program, Path(folder) / "record.txt", {**parameters, **sine_run()})
    print_figures(sndr_figures(measured, parameters, record))


def dc_run(level=AGREEMENT_INPUT_FS, clocks=AGREEMENT_CLOCKS):
    return {"clocks": clocks, "lead_clocks": 0, "amplitude": 0.0, "level": level}


def agreement_figures(circuit_codes, model_codes):
    """Both decodes and their difference in %FS."""
    circuit = decode(circuit_codes)
    model = decode(model_codes)
    return {"circuit_fs": circuit, "model_fs": model, "diff_pct": 100 * abs(model - circuit)}


def agreement_bench():
    folder, header, netlist, _, parameters = corner_parameters()

    # TRANSISTOR RUN
    # The whole-circuit deck runs at the agreement input in place of its own vin_fs.
    deck, needed = TRANSISTOR_DECK
    _, work = simulate("modulator_dc", deck, needed, folder, header, netlist,
                       parameters={INPUT_PARAMETER: AGREEMENT_INPUT_FS})
    wave = read_wave(work / "wave.txt")
    circuit = read_codes(wave)
    decisions = {name: int(count) for name, count in decision_figures(wave).items()}

    # MODEL RUN
    program = compile_model(folder)
    record = run_model(program, Path(folder) / "record.txt", {**parameters, **dc_run()})
    agreement = agreement_figures(circuit, record["y"].astype(int))

    merged(parameters, decisions, agreement)
    print_figures(parameters)
    print_figures(decisions, "d")
    print_figures(agreement, ".5f")


# SCALING AND LEVELS
# The histogram method: each integrator of the unscaled loop is scaled so that the largest |x|
# of a 60% FS sine record (the 100% quantile of its histogram) reads 0.5, and each scale is
# then rounded down to a power of two so that the swing stays within 0.5.
UNSCALED = {"a1": 1.0, "b1": 1.0, "a2": 1.0, "d2": 1.0, "b2": 1.0, "factor": 1.0}
CIRCUIT = {"a1": 0.25, "b1": 0.25, "a2": 0.5, "d2": 0.125, "b2": 0.25, "factor": 2.0}
SCALING_AMPLITUDE = 0.6
TARGET_SWING = 0.5
LEVELS_DBFS = range(-90, 1, 5)


def scaled(scale1, scale2):
    """Coefficients with x1 and x2 multiplied by scale1 and scale2; decisions are unchanged."""
    return {"a1": scale1, "b1": scale1, "a2": scale2 / scale1, "d2": scale2, "b2": scale2,
            "factor": 1.0}


def power_of_two_below(value):
    return 2.0 ** math.floor(math.log2(value))


def spread(coefficients):
    """Largest over smallest capacitor of a stage: Ci over its least input capacitor."""
    return max(1 / coefficients["a1"], 1 / min(coefficients["a2"], coefficients["d2"],
                                                coefficients["b2"]))


def histogram_lines(title, values, edges=np.linspace(-1.0, 1.0, 21)):
    counts, _ = np.histogram(values, bins=edges)
    lines = [f"{title}, {len(values)} clocks, peak {np.abs(values).max():.4f}"]
    for low, high, count in zip(edges[:-1], edges[1:], counts):
        lines.append(f"  {low:+.1f} to {high:+.1f}  {count:6d}  {'#' * int(60 * count / counts.max())}")
    return lines


def study(parameters, folder):
    """SNDR at -6 dBFS, SNDR against level and the histogram scaling, at one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_model(folder)

    record = run_model(program, folder / "sine_-6dbfs.txt", {**parameters, **sine_run()})
    print(f"sndr_db = {sndr_db(record['y']):.2f} at {SINE_DBFS:.0f} dBFS")

    rows = ["level_dbfs sndr_db"]
    for level in LEVELS_DBFS:
        record = run_model(program, folder / "level.txt", {**parameters, **sine_run(level)})
        value = sndr_db(record["y"], tone_bin=SINE_CYCLES)
        rows.append(f"{level} {value:.2f}")
        print(f"level {level:4d} dBFS  sndr {value:6.2f} dB")
    (folder / "levels.txt").write_text("\n".join(rows) + "\n")

    ideal = {"clocks": RECORD_CLOCKS, "cycles": SINE_CYCLES, "amplitude": SCALING_AMPLITUDE}
    unscaled = run_model(program, folder / "scaling_unscaled.txt", {**UNSCALED, **ideal})
    peak1, peak2 = np.abs(unscaled["x1"]).max(), np.abs(unscaled["x2"]).max()
    exact = scaled(TARGET_SWING / peak1, TARGET_SWING / peak2)
    result = scaled(power_of_two_below(TARGET_SWING / peak1),
                    power_of_two_below(TARGET_SWING / peak2))
    rounded = run_model(program, folder / "scaling_scaled.txt", {**result, **ideal})
    circuit = run_model(program, folder / "scaling_circuit.txt", {**CIRCUIT, **ideal})

    print(f"scaling at {SCALING_AMPLITUDE:.0%} FS, largest |x| (100% quantile) to {TARGET_SWING}")
    for name, coefficients, run in [("unscaled", UNSCALED, unscaled), ("exact", exact, None),
                                    ("rounded", result, rounded), ("circuit", CIRCUIT, circuit)]:
        text = "  ".join(f"{key} {value:.4g}" for key, value in coefficients.items())
        peaks = "" if run is None else (f"  peak x1 {np.abs(run['x1']).max():.3f}"
                                         f"  x2 {np.abs(run['x2']).max():.3f}")
        print(f"  {name:9s} {text}  spread {spread(coefficients):.3g}{peaks}")
    for name, coefficients in [("rounded", result), ("circuit", CIRCUIT)]:
        ideal_sine = run_model(program, folder / "level.txt", {**coefficients, **sine_run()})
        print(f"  {name} set, ideal loop: sndr {sndr_db(ideal_sine['y']):.2f} dB "
              f"at {SINE_DBFS:.0f} dBFS")
    for name, run in [("rounded", rounded), ("circuit", circuit)]:
        for state in ("x1", "x2"):
            print("\n".join(histogram_lines(f"{state} histogram ({name})", run[state])))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m shelter.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sndr", help="the model bench, run by signoff")
    commands.add_parser("agreement", help="the agreement bench, run by signoff")
    report = commands.add_parser("study", help="levels and histogram scaling at one corner")
    report.add_argument("--parameters", required=True, help="parameters.txt of a model bench run")
    report.add_argument("--out", required=True, help="folder for the records")
    options = parser.parse_args(arguments)
    try:
        if options.command == "study":
            study(read_parameters(options.parameters), options.out)
        else:
            {"sndr": sndr_bench, "agreement": agreement_bench}[options.command]()
    except (BenchError, WaveError, ValueError, OSError) as error:
        print(f"shelter.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
