# shelter-sigma

Shelter-sigma is a fully differential MASH 1-1 switched-capacitor delta-sigma modulator
for SKY130. It converts a ±1.0 V differential input at a 0.9 V common mode in a 10 kHz
band at a 2.56 MHz clock (OSR 128), from 1.62 V to 1.98 V and -40 °C to 125 °C. Each of
its two stages is a first-order loop with a single-bit StrongARM quantizer, so each is
stable for any in-range input and any starting state. Wake-up therefore takes a fixed
64 clocks from the fall of pd, the first 8 of them in reset, whatever the input or the
state left by power-down.

```
            1 kohm        Cs1/Ci1 = 1/4                Cs2/Ci2 = 1/2, Cd2 1/8, Cr2 1/4
 vinp/vinn ──/\/──► integ1 ──x1──┬──────────────────► integ2 ──x2──► comparator ──v2──┐
                      ▲          └──► comparator ──v1─┬──► (Cd2, -v1/8)                │
                      └────────── DAC(v1) ◄───────────┤                                ▼
                                                      └───────────────────────► combiner ──► y[3:0]
 clkgen (clk, pd) ──► p1 p1e p2 p2e pc        bias (ibias, pd) ──► OTA bias, vcmi
```

The digital combiner forms y[n] = v1[n-1] + 2·(v2[n] - v2[n-1]), so y = z⁻²·u + 2·(1 - z⁻¹)²·e2,
and the first stage's quantization error cancels. A DC input is read as a triangular
average of 192 samples of y after the 64 wake clocks.

## Results

The figures below come from the clean-clone .ci/run of commit bec2ba2 on an 8-core machine
(nproc 8, AMD EPYC), at the four corners of the specification: tt (1.8 V, 27 °C), ss_hot
(1.62 V, 125 °C), ss_cold (1.62 V, -40 °C) and ff_hot (1.98 V, 125 °C), the slow corners
with resistors and capacitors high and ff_hot with them low. The run took 3,756 s and
ended with SIGNOFF PASS for integ1 and SIGNOFF OPEN for integ2 and the modulator, whose
open rows are those of signoff/pending. Worst is the worst corner's figure. Every bench
that holds the first integrator simulates its extracted layout, capacitance only, with the
other blocks on their schematics with estimated wire loads. The SNDR rows come from the
behavioural model on the block parameters that the same run measured (doc/datasheet.rst).

| Row | Limit | Worst | Unit | At | Source | Status |
|---|---|---|---|---|---|---|
| First-integrator settling to 0.05% after a 0.5 V differential step | at most 100 | 75.887 | ns | ss_hot | integ1 extracted, rest schematic | met |
| OTA1 DC gain | at least 60 | 67.434 | dB | ss_cold | schematic | met |
| OTA1 differential loop phase margin in the integrating phase | at least 60 | 78.416 | deg | ff_hot | schematic | met |
| OTA1 common-mode loop phase margin | at least 45 | 85.754 | deg | ff_hot | schematic | met |
| OTA2 differential loop phase margin in the integrating phase | at least 60 | 80.492 | deg | ss_cold | schematic | met |
| OTA2 common-mode loop phase margin | at least 45 | 81.547 | deg | ss_hot | schematic | met |
| Decoded +0.25 FS DC error at the typical corner | at most 1 | 0.1074 | %FS | tt | integ1 extracted, rest schematic | met |
| Decoded +0.25 FS DC error before trim, without mismatch | at most 1 | 0.1074 | %FS | tt | integ1 extracted, rest schematic | met |
| OTA output common modes within 5 mV after enable | at most 5 | 1.854 | us | tt | integ1 extracted, rest schematic | met |
| Decoded output 64 clocks after enable against its settled value | at most 1 | 0.0283 | %FS | tt | integ1 extracted, rest schematic | met |
| Power-down supply current, bench bias and combiner excluded | at most 5 | 0.042426 | uA | ff_hot | integ1 extracted, rest schematic | met |
| Active analog power | at most 0.8 | 0.42104 | mW | tt | integ1 extracted, rest schematic | met |
| Peak SNDR at -6 dBFS in 10 kHz, model with block parameters of the corner, mean of eight noise seeds | at least 72 | 79.951 | dB | ff_hot | model on block parameters (integ1 extracted, rest schematic) | met |
| SNDR at -6 dBFS over 20 mismatch samples, model with matching from block benches | at least 70 | 80.593 | dB | tt sample 16 | model on block parameters (integ1 extracted, rest schematic) | met (stretch) |
| Lowest of the eight noise seeds behind the SNDR row | at least 72 | 79.421 | dB | ff_hot | model on block parameters (integ1 extracted, rest schematic) | met (stretch) |
| Decoded DC output of the model against the transistor circuit at -0.382 FS, an input whose y pattern does not repeat within the decode | at most 0.5 | 0.12887 | %FS | ss_cold | model against transistors (integ1 extracted, rest schematic) | met |
| x1 of the transistor run against the model's one-clock prediction, rms, -0.382 FS | at most 1 | 0.7204 | mV | ff_hot | model against transistors (integ1 extracted, rest schematic) | met (stretch) |
| x2 of the transistor run against the model's one-clock prediction, rms, -0.382 FS | at most 2 | 1.339 | mV | ff_hot | model against transistors (integ1 extracted, rest schematic) | met (stretch) |
| Self-checking combiner bench failures | at most 0 | 0 |  | RTL | RTL | met |
| Unknown combiner outputs after reset | at most 0 | 0 |  | RTL | RTL | met |
| Setup slack at the slow and fast corners, 5% derate | at least 0 | 182.77 | ns | ss_100C_1v60 | routed combiner | met |
| Hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1065 | ns | ff_n40C_1v95 | routed combiner | met |
| Detailed-route violations | at most 0 | 0 |  | routed layout | routed combiner | met |
| OTA output common modes within 5 mV after enable, 40-clock wake-up | at most 5 | 1.854 | us | tt | integ1 extracted, rest schematic | met |
| OTA output common modes within 5 mV after enable at ff, 1.98 V, -40 C, 40-clock wake-up | at most 5 | 1.854 | us | ff, 1.98 V, -40 C | integ1 extracted, rest schematic | met |
| Half of the wake_cm limit, for the margin | at most 2.5 | 1.854 | us | tt | integ1 extracted, rest schematic | met (stretch) |
| Half of the wake_cm limit at ff, 1.98 V, -40 C, for the margin | at most 2.5 | 1.854 | us | ff, 1.98 V, -40 C | integ1 extracted, rest schematic | met (stretch) |
| First sampling capacitor Cs1, one side, for kT/C | at least 0.5 | 0.50899 | pF | ff_hot | schematic | met |
| Bootstrapped input switch over 0.4 V to 1.4 V, at most 24 kohm with the 1 kohm source | at most 23 | 0.87877 | kohm | ss_hot | schematic | met |
| Reference switch to vrefp, half of the 2 kohm p2 charge path less the 50 ohm source | at most 975 | 568.27 | ohm | ss_cold | schematic | met |
| Virtual-ground switch at vcmi, the other half of the p2 charge path | at most 975 | 565.85 | ohm | ss_hot | schematic | met |
| Largest terminal-pair voltage of any bootstrap device, passing 0.3 V to 1.5 V | at most 1.98 | 2.0037 | V | ff_hot | schematic | missed, out of reach, pending |
| Largest boosted pair of the bootstrap (gate to in, out and bottom, top to vdd, pgate to top) less vdd, passing 0.3 V to 1.5 V | at most 0 | 0.011461 | V | ss_cold | schematic | missed, pending |
| Gap between the p1 and p2 families | at least 2 | 4.269 | ns | ff_hot | schematic | met |
| p1e and p2e fall ahead of p1 and p2 | at least 1 | 2.0659 | ns | ff_hot | schematic | met |
| Comparator clock pulse in the gap before p1, longer than the 0.6 ns to 1.4 ns decision at 1 mV | at least 2 | 4.336 | ns | ff_hot | schematic | met |
| Every phase held low in power-down with the clock running (1 = held) | at least 1 | 1 |  | every corner | schematic | met |
| Timing measures of the clock-generator bench that found no edge | at most 0 | 0 |  | every corner | schematic | met |
| Measures of the comparator bench that found no edge or level | at most 0 | 0 |  | every corner | schematic | met |
| Wrong comparator decisions over inputs from 1 mV to 0.6 V of both signs, clocked by a square wave and by the pc pulse of clkgen | at most 0 | 0 |  | every corner | schematic | met |
| Fitted stage-2 x1 gain over the v2 feedback gain, the digital factor 2 within 1% | at least 1.98, at most 2.02 | 1.9882 |  | ff_hot | integ1 extracted, rest schematic | met |
| Decisions read just after pc falls against the sign of an integrator output 5 mV or more from zero, clocks 64 to 255 | at most 0 | 0 |  | every corner | integ1 extracted, rest schematic | met |
| Decisions that differ at the fall of clk, the fall of p1e or the end of the next p2 (combiner, Cd2, stage-1 DAC), clocks 64 to 255 | at most 0 | 0 |  | every corner | integ1 extracted, rest schematic | met |
| Fitted 2 (Cs2/Cr2) (Cs1/Ci1), the analog factor that cancels the stage-1 error in the combiner, within 1% of 1 | at least 0.99, at most 1.01 | 0.99517 |  | ff_hot | integ1 extracted, rest schematic | met |
| Fitted stage-2 v1 feedback over v2 feedback, nominally Cd2/Cr2 = 1/2 | at least 0.45, at most 0.55 | 0.49947 |  | ff_hot | integ1 extracted, rest schematic | met |
| Both differential integrator outputs just before reset is released, from the full-scale state | at most 10 | 0.059313 | mV | ss_hot | integ1 extracted, rest schematic | met |
| Decode of clocks 256 to 383 after enable against the +0.9 FS input | at most 1 | 0.1442 | %FS | tt | integ1 extracted, rest schematic | met |
| Decisions read just after pc falls against the sign of an integrator output 5 mV or more from zero, wake-up clocks 64 to 382 | at most 0 | 0 |  | every corner | integ1 extracted, rest schematic | met |
| Decisions that differ at the fall of clk, the fall of p1e or the end of the next p2, wake-up clocks 64 to 382 | at most 0 | 0 |  | every corner | integ1 extracted, rest schematic | met |
| 2 (Cs2/Cr2) (Cs1/Ci1) over 20 mismatch samples, so the first-stage error cancels within 1% | at least 0.99, at most 1.01 | 0.99418 |  | tt sample 15 | model on block parameters (integ1 extracted, rest schematic) | met |
| Decisions read just after pc falls against the sign of an integrator output 5 mV or more from zero, agreement run at -0.382 FS, clocks 64 to 255 | at most 0 | 0 |  | every corner | model against transistors (integ1 extracted, rest schematic) | met |
| Decisions that differ at the fall of clk, the fall of p1e or the end of the next p2, agreement run at -0.382 FS, clocks 64 to 255 | at most 0 | 0 |  | every corner | model against transistors (integ1 extracted, rest schematic) | met |

### Drawn first integrator

`signoff run signoff/integ1.toml` in the clean-clone .ci/run of commit bec2ba2 ends in
SIGNOFF PASS. It simulates integ1_step on the extracted layout (capacitance only) with the
blocks that stay schematic around it.

| Item | tt | ss_hot | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| First-integrator settling to 0.05% after a 0.5 V differential step (ns) | 56.7 | 75.9 | 65.2 | 54.7 | at most 100 | extracted layout |

DRC finds no error in the kit's KLayout deck or Magic's full rules, LVS matches, the
bounding box is 89,671 um² and the extraction holds 3,101 fF of wiring capacitance (71,883
um² and 2,738 fF before the CMFB was drawn as one shielded block with the reset sequencer).
The planted fault (a Cs1 unit on the wrong top-plate track) fails lvs. Every bench of
signoff/modulator.toml that holds integ1 simulates the same extraction, so the
whole-circuit rows of the first table are on the drawn first integrator.

![integ1 layout](doc/integ1_layout.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vinp, vinn | in | 0.4 V to 1.4 V | benches drive them through 1 kohm |
| vrefp, vrefn | in | 1.4 V, 0.4 V | 1.0 V differential reference, 50 ohm source in the benches |
| vcm | in | 0.9 V | signal and OTA output common mode |
| ibias | in | 10 µA | sunk by a diode-connected NMOS, fed from its own supply |
| clk | in | 2.56 MHz, 50% | p1 (sampling) while high, p2 (integrating) while low |
| pd | in | CMOS | power-down, active high; every phase and bias line is held off |
| rst | in | CMOS | integrator reset, active high; raised with pd falling and held 8 clocks; the OTAs count its first clocks themselves for their two-step reset |
| v1, v2 | out | CMOS | quantizer decisions, valid from a few ns after clk rises |
| vdd, vss | supply | 1.62 V to 1.98 V | |

The combiner (rtl/combiner.sv) samples v1 and v2 on the falling edge of clk and
resets asynchronously on rst_n low. In the whole-circuit benches it runs inside ngspice
through XSPICE d_cosim and Icarus.

## Use

```
make typical      # whole modulator at tt, +0.25 FS (make typical VIN=-0.5 for another input)
make test         # the Python tests and signoff run on every configuration in signoff/
```

Both commands first build the combiner's Icarus image and a Python environment in
build/venv with numpy and pytest (and matplotlib for the tests), made from /usr/bin/python3 (`SYSTEM_PYTHON=` names
another), and draw the first integrator into build/gds/integ1.gds.

`make typical` runs the modulator_dc testbench at the typical corner, 256 clocks of the
whole modulator on transistors. At its default input it took 1,227 s of CPU time (user
plus system) and 20.5 minutes on an 8-core AMD EPYC (nproc 8) with other runs beside it,
and CI machines have been three to four times slower. It prints the run folder
and then the ngspice log as soon as the run starts, a line every 32 clocks while the
transient runs, and, last, the input, the decode, the error against its limit and the
verdict:

```
typical: modulator_dc at tt, input 0.25 FS, 256 clocks on transistors
typical: signoff sim into build/typical/vin_fs_0.25
modulator_dc: ngspice log in build/typical/vin_fs_0.25/spec/modulator_dc/tt_vin_fs_0.25/run.log
modulator_dc: clock 32 of 256, 3 min
...
DC input +0.25 FS: decoded +0.24893 FS, error 0.1074 %FS, limit 1 %FS (dc_error_tt), PASS
```

The clock count comes from a monitor in the combiner's co-simulation image
(benches/combiner_progress.sv), which prints it into the ngspice log. It only observes
the clock, and the wave of a 256-clock run with it was byte for byte the wave without it.
Each input has its own run folder (build/typical/vin_fs_0.25,
build/typical/vin_fs_-0.5), so a second input keeps the first one's results. VIN is in FS units and must be a plain number from -1 to 1. The
bench's own decode takes its input from the bench's vin_fs, so `VIN=-0.5` is judged
against -0.5. The target fails if the decode misses the limit of dc_error_tt or if any
row of the bench misses, and the last line then ends in FAIL.

`make test` runs pytest and each sign-off on its own, and it fails if any of them fails.

CI runs .ci/run. It installs make, patch and Python with its venv module from apt, checks
the tools below, exports PDK_ROOT, FLOW_HOME and PYTHON_EXE (each only where the machine
has not set it), and then runs `make test`. It prints
signoff/pending however the run ends.

### Targets

The CPU time is user plus system time of one run on the 8-core AMD EPYC above. Where this
table gives none, doc/cpu.rst gives the time of the runs that the target makes.

| Target | Runs | CPU time | Last line |
|---|---|---|---|
| all | the combiner's Icarus image, build/venv, build/gds/integ1.gds | 9.5 s in a fresh clone, with the pip download | the last build step, or "Nothing to be done for 'all'" |
| typical | modulator_dc at tt through signoff sim, then its decode | 1,227 s (20.5 min) at VIN=0.25 | the decode's verdict, PASS or FAIL |
| test | pytest, then signoff run on every configuration in signoff/ | 24,143 s (402 min) for the whole .ci/run, 63 min on 8 cores | the verdict line of the last configuration, SIGNOFF PASS, OPEN or FAIL |
| pytest | the Python tests | 22.4 s | pytest's count of passed tests |
| signoff | signoff run on every configuration in signoff/ | nearly all of test's | as test |
| model-sndr | the model bench at tt, then SNDR against level and the histogram scaling | 305 s | the x2 histogram of the circuit's coefficients |
| plots | the datasheet's PNGs in doc/plots/ from build/model_sndr and three run folders | 7 s, once matplotlib is installed | "wrote doc/plots/timing.png", or "... unchanged" |
| logic | the combiner's self-checking bench, its reset test and its OpenROAD flow | 94 s | hold_slack_ns = ... |
| layout | draws integ1, runs signoff run signoff/integ1.toml, renders doc/integ1_layout.png | 534 s, most of it in the four integ1_step runs | "wrote doc/integ1_layout.png", or "... unchanged" |
| corners | short benches at the seven crossings, modulator_dc at ss_cold at 0 and -0.25 FS | not measured | signoff sim's "Not a sign-off" line with the run folder |
| mismatch | fixed-seed mismatch sweeps of the offsets and coefficient ratios, 30 samples | not measured | as corners |

`make model-sndr` writes its records to build/model_sndr, where `make plots` reads them;
the plots of the extracted settling, of wake-up and of the wake-up timing read a run
folder of integ1_step at ss_hot, of wakeup at tt and of the power testbench at tt
(doc/plots.py names its inputs). `make plots` checks that every
input is there before it installs matplotlib, names the command that makes a missing one,
and writes no PNG unless every plot could be drawn. A PNG whose bytes would not change is
left untouched, and so is doc/integ1_layout.png. `make corners` and `make mismatch` take
JOBS (default 4) as the number of cores, and their results are recorded in
doc/corners.rst and doc/mismatch.rst.

### Set-up

Every target checks VIN and the variables below while make reads the Makefile, before
its first step, and stops within a second with a line that names the variable.

| Variable | Needed by | Must name | When it is missing or wrong |
|---|---|---|---|
| PDK_ROOT | typical, test, signoff, corners, mismatch, model-sndr, layout, logic | the folder that holds the sky130A kit (PDK_ROOT/sky130A/libs.tech) | "PDK_ROOT is not set", or "PDK_ROOT=... holds no sky130A kit" |
| FLOW_HOME | test, signoff, logic | the OpenROAD flow scripts, with their Makefile | "FLOW_HOME is not set", or "FLOW_HOME=... holds no OpenROAD flow" |
| PYTHON_EXE | every target but plots | a Python that imports klayout, by its full path | "PYTHON_EXE is not set", "... would run build/venv's Python" for a bare python3, or "... cannot import klayout" |
| SYSTEM_PYTHON | every target (default /usr/bin/python3) | Python 3.12 or later with its venv module, which runs the checks and makes build/venv | "SYSTEM_PYTHON=... did not run the set-up checks", or, before build/venv exists, a line on its version or on ensurepip |
| VIN | typical (default 0.25) | the input in FS units, a plain number from -1 to 1 | "VIN=abc is not a number", "VIN=2 is outside the input range", each with the range |

Note that the recipes put build/venv/bin first on PATH, because the benches' post steps
call python3, so PYTHON_EXE must be a full path rather than a bare python3.

### Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off tool, which runs every bench at the corners of
  the specification and holds each figure to its limit. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what fails is listed in
  signoff/pending.
- ngspice 45 with XSPICE d_cosim and Icarus's ivlng library, Icarus Verilog 13.
- The sky130A PDK under `$PDK_ROOT`, and OpenROAD and Yosys with the flow scripts in
  `$FLOW_HOME`.
- KLayout, Magic and Netgen for the drawn first integrator.
- Python 3 with its venv module. numpy, pytest and matplotlib are installed into
  build/venv (matplotlib for the plot tests and `make plots`).
- A Python with KLayout's klayout module, named by PYTHON_EXE, for the layout scripts.

## Files

| Path | Content |
|---|---|
| circuit/ | one SPICE subcircuit a block: ota1, ota2 (each with its reset sequencer), bias, bootstrap, clkgen, comparator, nand2, nor2 (leaf cells), integ1, integ2, modulator |
| benches/ | ngspice testbenches; ota1_ac.sp and ota2_ac.sp are written by ota_ac_gen.py, and combiner_progress.sv is the clock-count monitor of the co-simulation image |
| model/ | the real-number SystemVerilog model of both stages and the combiner |
| rtl/ | the combiner and its self-checking testbench |
| flow/ | the combiner's OpenROAD configuration, constraints and flow script |
| shelter/ | decode, SNDR, settling, stage-fit, slack, load, overload and layout-symmetry routines used by the benches, the model and agreement benches (model.py), and the set-up checks and progress lines of make (checks.py, progress.py) |
| tests/ | pytest tests of shelter/, and tests/faults/ with the planted faults |
| layout/ | the klayout.db script that draws the first integrator, and its picture script |
| signoff/ | the configurations (modulator, integ1, and integ2, whose layout is later work), the locked limits, the pending list and the three recorded attempts of bootstrap_stress (records/) |
| doc/ | the datasheet and its plots (plots.py writes doc/plots/), design review, design failures, the corner, mismatch and CPU records, and the first integrator's layout |

## Status

This is a first cut on transistors with its behavioural model. The first integrator is
drawn and signed off on its extraction (doc/integ1_layout.rst), and every whole-circuit
row of the table above is simulated with it; the other blocks are schematics with
estimated wire loads. The model takes its parameters from block simulations at each
corner and mismatch sample, and doc/datasheet.rst gives its SNDR as the mean of eight
noise seeds with their spread, the noise budget term by term, the coefficient scaling,
the wake-up timing, the reference and input currents, the overload behaviour and the
supply current of each block. The corner crossings and the mismatch sweeps are recorded in
doc/corners.rst and doc/mismatch.rst for the first release and were not rerun since, and
the CPU cost of the sign-off is in doc/cpu.rst.

Open in signoff/pending: bootstrap_stress, recorded out of reach on three attempts (best
2.004 V at ff_hot against 1.98 V, a limit equal to the supply that no CMOS gate meets at a
switching edge); bootstrap_boosted_pairs, 11 mV past vdd at ss_cold; the CPU budget of the
sign-off (doc/cpu.rst); and the drawn second integrator with its row integ2_settle. The
drawn first integrator is not mirrored about its differential path, which costs about
1 mV of input-referred offset (First integrator layout note); its compact redraw is the
next step. A sinc decimator and a multi-bit last stage are later work.
