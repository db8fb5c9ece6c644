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
from .stages import FIT_START, decision_counts, fit_stage1, fit_stage2, stage_samples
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
SEEDS = range(1, 9)         # noise seeds of every SNDR figure
COMBINER_FACTOR = 2.0       # the model's digital weight of the stage-2 difference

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


def noise_budget(parameters, clocks=RECORD_CLOCKS):
    """Input-referred noise power in band of each source, full scale squared.

    White noise at stage 1's input keeps its share 2B/fs of the band. K/f is taken from
    the record's lowest measured bin to the band edge. Noise at stage 2's x1 sampling
    reaches y as factor (a2/b2) (1 - z^-1) n2, which leaves (pi^2/3) (2B/fs)^3 of it in band.
    """
    share = 2 * BAND / RATE
    lowest = DC_BINS * RATE / clocks
    stage2_gain = COMBINER_FACTOR * parameters["a2"] / parameters["b2"]
    return {
        "ktc1": parameters["noise1"] ** 2 * share,
        "ota1_white": parameters["amplifier1"] ** 2 * share,
        "ota1_flicker": parameters["flicker1"] * math.log(BAND / lowest),
        "stage2": (stage2_gain * parameters["noise2"]) ** 2 * math.pi ** 2 / 3 * share ** 3,
    }


def in_band_noise(parameters, clocks=RECORD_CLOCKS):
    return sum(noise_budget(parameters, clocks).values())


def noise_figures(parameters):
    """The budget in uV rms, its total and the noise-limited dynamic range."""
    budget = noise_budget(parameters)
    total = sum(budget.values())
    if not total > 0:
        raise BenchError("the model has no noise source, so there is no noise figure")
    figures = {f"noise_{name}_uv": math.sqrt(power) * FULL_SCALE_V * 1e6
               for name, power in budget.items()}
    figures["noise_uv"] = math.sqrt(total) * FULL_SCALE_V * 1e6
    figures["noise_dr_db"] = 10 * math.log10(0.5 / total)
    return figures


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
    amplifier1 = ota_noise_v2(measured["ota1_white_nv"], measured["ota1_loop_mhz"])
    return {
        "a1": stage1 / loss1,
        "b1": stage1 / loss1,
        "gain1": gain1,
        "settling1": settling1,
        "offset1": measured["ota1_offset_mv"] * 1e-3 / FULL_SCALE_V,
        "threshold1": measured["comparator1_offset_mv"] * 1e-3 / FULL_SCALE_V,
        "noise1": math.sqrt(sampled_noise_v2(measured["cs1_pf"], kelvin)) / FULL_SCALE_V,
        "amplifier1": math.sqrt(amplifier1) / FULL_SCALE_V,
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


# SEEDS

def statistics(values):
    """Mean, sample standard deviation, lowest and highest of one figure over several runs."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise BenchError(f"{values.size} values, a spread needs two or more")
    if not np.all(np.isfinite(values)):
        raise BenchError("a value of the spread is not finite")
    return {"mean": values.mean(), "sd": values.std(ddof=1), "lowest": values.min(),
            "highest": values.max()}


def spread_line(values):
    spread = statistics(values)
    return (f"sndr {spread['mean']:.2f} dB, sd {spread['sd']:.2f} dB, "
            f"{spread['lowest']:.2f} dB to {spread['highest']:.2f} dB over {len(values)} seeds")


def seed_line(seeds, values):
    return "SNDR by seed: " + ", ".join(f"{seed} {value:.2f} dB"
                                        for seed, value in zip(seeds, values))


def seeded_sndr(program, record, parameters, seeds=SEEDS):
    """SNDR of one record per noise seed, and the largest |x1| and |x2| over all of them.

    The first seed's record is kept at record. The others share one scratch file, because
    eight records of 65,536 clocks would fill 28 MB in every run folder.
    """
    record = Path(record)
    scratch = record.with_name(f"seed_{record.name}")
    values, peak1, peak2 = [], 0.0, 0.0
    for index, seed in enumerate(seeds):
        run = run_model(program, record if index == 0 else scratch, {**parameters, "seed": seed})
        values.append(sndr_db(run["y"]))
        peak1 = max(peak1, np.abs(run["x1"]).max())
        peak2 = max(peak2, np.abs(run["x2"]).max())
    scratch.unlink(missing_ok=True)
    if len(values) < 2:
        raise BenchError(f"{len(values)} seeds, the SNDR figure needs two or more")
    return values, (peak1, peak2)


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


def sndr_figures(measured, parameters, values, peaks):
    """Block figures, model parameters, the noise budget and SNDR as the mean over seeds."""
    spread = statistics(values)
    summary = {"x1_peak": peaks[0], "x2_peak": peaks[1], **noise_figures(parameters),
               "sndr_db": spread["mean"], "sndr_sd_db": spread["sd"],
               "sndr_lowest_db": spread["lowest"], "sndr_highest_db": spread["highest"]}
    return merged(measured, parameters, summary)


def sndr_bench():
    folder, _, _, measured, parameters = corner_parameters()
    program = compile_model(folder)
    values, peaks = seeded_sndr(program, Path(folder) / "record.txt",
                                {**parameters, **sine_run()})
    print_figures(sndr_figures(measured, parameters, values, peaks))
    print(seed_line(SEEDS, values))


def dc_run(level=AGREEMENT_INPUT_FS, clocks=AGREEMENT_CLOCKS):
    return {"clocks": clocks, "lead_clocks": 0, "amplitude": 0.0, "level": level}


def agreement_figures(circuit_codes, model_codes):
    """Both decodes and their difference in %FS."""
    circuit = decode(circuit_codes)
    model = decode(model_codes)
    return {"circuit_fs": circuit, "model_fs": model, "diff_pct": 100 * abs(model - circuit)}


# ONE-STEP PREDICTION

def model_pole(gain, switched):
    return 1.0 if gain == 0 else (1 + 1 / gain) / (1 + (1 + switched) / gain)


def model_transfer(gain, switched, settling):
    return (1.0 if gain == 0 else closed_loop_transfer(gain, switched)) * (1 - settling)


def step_errors(u, x1, x2, v1, v2, parameters):
    """x1 and x2 of each clock less the model's prediction from the clock before, in FS.

    The prediction uses the equations of model/modulator.sv without its noise: pole and
    transfer of each stage, the coefficients and both OTA offsets.
    """
    columns = [np.asarray(values, dtype=float) for values in (u, x1, x2, v1, v2)]
    if len({len(values) for values in columns}) != 1 or len(columns[0]) < 2:
        raise BenchError("the one-step prediction needs columns of one length, two clocks or more")
    if not all(np.all(np.isfinite(values)) for values in columns):
        raise BenchError("a value of the one-step prediction is not finite")
    u, x1, x2, v1, v2 = columns
    p = parameters
    switched2 = p["a2"] + p["d2"] + p["b2"]
    x1_next = (model_pole(p["gain1"], p["a1"]) * x1[:-1]
               + model_transfer(p["gain1"], p["a1"], p["settling1"])
               * (p["a1"] * (u[:-1] + p["offset1"]) - p["b1"] * v1[:-1]))
    x2_next = (model_pole(p["gain2"], switched2) * x2[:-1]
               + model_transfer(p["gain2"], switched2, p["settling2"])
               * (p["a2"] * x1[:-1] - p["d2"] * v1[:-1] - p["b2"] * v2[:-1]
                  + (p["a2"] + p["d2"]) * p["offset2"]))
    return x1[1:] - x1_next, x2[1:] - x2_next


def step_figures(source, errors):
    """rms and largest one-step error of x1 and x2 in mV, named after the record's source."""
    figures = {}
    for state, error in zip(("x1", "x2"), errors):
        millivolts = np.asarray(error) * FULL_SCALE_V * 1e3
        figures[f"{source}_{state}_error_rms_mv"] = math.sqrt(np.mean(millivolts ** 2))
        figures[f"{source}_{state}_error_max_mv"] = np.abs(millivolts).max()
    return figures


def circuit_step_figures(samples, level, parameters):
    x1, x2, v1, v2, _, _ = samples
    return step_figures("circuit", step_errors(np.full(len(x1), level), x1, x2, v1, v2,
                                               parameters))


def model_step_figures(record, parameters, first=FIT_START):
    columns = [record[name][first:] for name in ("u", "x1", "x2", "v1", "v2")]
    return step_figures("model", step_errors(*columns, parameters))


def agreement_bench():
    folder, header, netlist, _, parameters = corner_parameters()

    # TRANSISTOR RUN
    # The whole-circuit deck runs at the agreement input in place of its own vin_fs.
    deck, needed = TRANSISTOR_DECK
    _, work = simulate("modulator_dc", deck, needed, folder, header, netlist,
                       parameters={INPUT_PARAMETER: AGREEMENT_INPUT_FS})
    wave = read_wave(work / "wave.txt")
    circuit = read_codes(wave)
    samples = stage_samples(wave)
    decisions = {name: int(count) for name, count in decision_counts(*samples).items()}

    # MODEL RUN
    program = compile_model(folder)
    record = run_model(program, Path(folder) / "record.txt", {**parameters, **dc_run()})
    agreement = agreement_figures(circuit, record["y"].astype(int))
    steps = {**circuit_step_figures(samples, AGREEMENT_INPUT_FS, parameters),
             **model_step_figures(record, parameters)}

    merged(parameters, decisions, agreement, steps)
    print_figures(parameters)
    print_figures(decisions, "d")
    print_figures(agreement, ".5f")
    print_figures(steps, ".4f")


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

    values, _ = seeded_sndr(program, folder / "sine_-6dbfs.txt", {**parameters, **sine_run()})
    print(f"{spread_line(values)} at {SINE_DBFS:.0f} dBFS")
    print(seed_line(SEEDS, values))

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


# NOISE BUDGET
# Each source scaled so that its term in uV rms halves: a white rms by 1/2, K of K/f by 1/4.
HALVED = {"ktc1": ("noise1", 0.5), "ota1_white": ("amplifier1", 0.5),
          "ota1_flicker": ("flicker1", 0.25), "stage2": ("noise2", 0.5)}
QUIET = {"noise1": 0.0, "amplifier1": 0.0, "flicker1": 0.0, "noise2": 0.0}


def halved(parameters, term):
    name, scale = HALVED[term]
    return {**parameters, name: parameters[name] * scale}


def budget_study(parameters, folder):
    """The in-band noise term by term, and SNDR with the largest term halved."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_model(folder)

    budget = noise_budget(parameters)
    total = sum(budget.values())
    print("in-band input-referred noise")
    for term, power in sorted(budget.items(), key=lambda item: -item[1]):
        print(f"  {term:13s} {math.sqrt(power) * FULL_SCALE_V * 1e6:6.2f} uV  "
              f"{100 * power / total:5.1f}% of the power")
    print(f"  {'total':13s} {math.sqrt(total) * FULL_SCALE_V * 1e6:6.2f} uV")

    largest = max(budget, key=budget.get)
    cases = [("as measured", parameters), (f"{largest} halved", halved(parameters, largest)),
             ("without noise", {**parameters, **QUIET})]
    results = {}
    for name, values in cases:
        results[name], _ = seeded_sndr(program, folder / "budget.txt", {**values, **sine_run()})
        print(f"{name:24s} {spread_line(results[name])}")

    # Quantization power from the quiet runs, plus the budget, as a check of the estimate.
    signal = 10 ** (SINE_DBFS / 10) / 2
    quantization = signal / 10 ** (statistics(results["without noise"])["mean"] / 10)
    for name, values in cases[:2]:
        expected = 10 * math.log10(signal / (quantization + in_band_noise(values)))
        print(f"{name:24s} sndr {expected:.2f} dB expected from the budget")


# AMPLITUDE SWEEP

def amplitude_values(low, high, step):
    if not (math.isfinite(low) and math.isfinite(high) and math.isfinite(step)):
        raise BenchError("the amplitude sweep needs finite bounds and step")
    if not (0 < low < high < 1 and step > 0):
        raise BenchError(f"amplitudes {low} to {high} in steps of {step}: expected "
                         "0 < low < high < 1 and a positive step")
    count = int(round((high - low) / step)) + 1
    if count > 1001:
        raise BenchError(f"{count} amplitudes, at most 1001")
    return np.round(low + step * np.arange(count), 12)


def amplitude_study(parameters, folder, low, high, step, seeds):
    """SNDR against the sine amplitude, each point the mean over seeds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_model(folder)
    rows, means = ["amplitude_fs sndr_db"], []
    for amplitude in amplitude_values(low, high, step):
        run = {**parameters, **sine_run(), "amplitude": float(amplitude)}
        values = [sndr_db(run_model(program, folder / "amplitude.txt", {**run, "seed": seed})["y"])
                  for seed in range(1, seeds + 1)]
        means.append(float(np.mean(values)))
        rows.append(f"{amplitude:.6f} {means[-1]:.3f}")
        print(f"amplitude {amplitude:.6f} FS  sndr {means[-1]:6.2f} dB", flush=True)
    (folder / "amplitudes.txt").write_text("\n".join(rows) + "\n")

    spread = statistics(means)
    largest = np.abs(np.diff(means)).max()
    print(f"{len(means)} amplitudes from {low} to {high} FS, {seeds} seed(s) each: "
          f"mean {spread['mean']:.2f} dB, sd {spread['sd']:.2f} dB, "
          f"{spread['lowest']:.2f} dB to {spread['highest']:.2f} dB, "
          f"largest step between neighbours {largest:.2f} dB")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m shelter.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sndr", help="the model bench, run by signoff")
    commands.add_parser("agreement", help="the agreement bench, run by signoff")
    report = commands.add_parser("study", help="levels and histogram scaling at one corner")
    report.add_argument("--parameters", required=True, help="parameters.txt of a model bench run")
    report.add_argument("--out", required=True, help="folder for the records")
    budget = commands.add_parser("budget", help="noise terms and SNDR with the largest halved")
    budget.add_argument("--parameters", required=True, help="parameters.txt of a model bench run")
    budget.add_argument("--out", required=True, help="folder for the records")
    sweep = commands.add_parser("amplitudes", help="SNDR against the sine amplitude")
    sweep.add_argument("--parameters", help="parameters.txt of a model bench run "
                                            "(default: the circuit's coefficients, no noise)")
    sweep.add_argument("--out", required=True, help="folder for the records")
    sweep.add_argument("--low", type=float, default=0.49, help="lowest amplitude, FS")
    sweep.add_argument("--high", type=float, default=0.51, help="highest amplitude, FS")
    sweep.add_argument("--step", type=float, default=1e-4, help="amplitude step, FS")
    sweep.add_argument("--seeds", type=int, default=1, help="noise seeds at each amplitude")
    options = parser.parse_args(arguments)
    try:
        if options.command == "study":
            study(read_parameters(options.parameters), options.out)
        elif options.command == "budget":
            budget_study(read_parameters(options.parameters), options.out)
        elif options.command == "amplitudes":
            if options.seeds < 1:
                raise BenchError(f"--seeds {options.seeds}: one or more")
            parameters = (CIRCUIT if options.parameters is None
                          else read_parameters(options.parameters))
            amplitude_study(parameters, options.out, options.low, options.high, options.step,
                            options.seeds)
        else:
            {"sndr": sndr_bench, "agreement": agreement_bench}[options.command]()
    except (BenchError, WaveError, ValueError, OSError) as error:
        print(f"shelter.model: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"shelter.model: no parameter or figure {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
