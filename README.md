# heiboost

heiboost is one channel of a multichannel readout chip for segmented silicon detectors. It is a
low-noise charge-sensitive preamplifier (CSP) with a fast reset and a baseline-corrected
time-to-amplitude converter (TAC), on IHP SG13G2 with the 3.3 V devices. Events below the
trip, 1.3 to 1.5 pC over the corners, are integrated linearly on C_F = 1 pF. A larger event
saturates the CSP, a comparator asserts SAT, and a 2 uA cascoded sink removes the input charge
while its twin charges the TAC. A static FAST pin doubles both sinks and halves the dead time.
The TAC flat top is

    V_TAC = (I_RESET*T - C_LPF*(V1 - V0)) / C_TAC        C_LPF = C_F = 1 pF, C_TAC = 10 pF

so it measures the event charge at 0.1 V/pC whatever residual charge sat on C_F. The technique
follows *Experimental Performance of a Highly-Innovative Low-Noise Charge-Sensitive
Preamplifier With Integrated Range-Booster* (Pullia and Capra), sections 2 and 3.

A 1.2 V self-test sequencer steps a 1 pF test capacitor, counts the reset width in clock cycles
and latches PASS against a window. A Python model of the channel, fitted at each corner from
block benches, runs the long records, and the datasheet is `doc/datasheet.rst`.

![signal flow](doc/block_diagram.png)

The diagram shows the signal flow from IN to TAC_OUT and is drawn by `doc/block_diagram.py`
(`make block-diagram`). The channel's top level is the xschem schematic `xschem/channel.sch`
(`make diagram` writes it to `doc/channel.png`), and each block is a hand-written SPICE
subcircuit in `design/` beneath its symbol. The CSP amplifier with C_F and the twin sinks is
drawn (`layout/csp_core.py`), and every channel bench simulates that core from its extracted
layout.

## 1. Results

The figures below come from the `signoff run signoff/heiboost.toml` inside one `.ci/run` on a
clean clone of revision 61ccc4d, at the four locked corners tt (3.3 V, 27 C), ss_hot (3.0 V,
85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C). Every block is simulated from its
schematic except the CSP core, which is simulated from its extracted layout (capacitance only).
Model figures come from the channel model fitted in the same run, and logic figures from
Icarus and the stock OpenROAD flow. The ENC is an estimate from .noise. Every row with its limit
is in section 4 of the datasheet, and rows not met stand in `signoff/pending`.

### 1.1 Rows of the specification

The table gives each row of the specification with its limit, its figure at each corner and its
state.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| TAC flat top at 10 pC (`channel`) | 0.95 to 1.05 V at tt, 0.85 to 1.15 V | 0.999 V | 0.920 V | 0.934 V | 1.089 V | met |
| TAC INL, 2 to 20 pC, five events (`linearity`) | 1 % FS | 0.006 % | 0.017 % | 0.036 % | 0.022 % | met |
| Residual 0 to 0.56 pC, 3 pC event (`residual`) | 1 % | 0.023 % | 0.042 % | 0.012 % | 0.121 % | met |
| Dead time after 20 pC (`deadtime`) | 15 us (stretch 8 us) | 8.89 us | 9.13 us | 8.97 us | 8.62 us | met, stretch missed |
| Gain spread, 30 mismatch samples (`gain`) | sigma/mean 0.5 % | 0.208 % | | | | met |
| ENC, 4 pF, CR-(RC)^4, 1 us (`noise`) | 250 e (stretch 150 e) | 122 e | 138 e | 119 e | 114 e | met, stretch met |
| Static power (`power`) | 2.0 mW at tt | 1.53 mW | | | | met |
| Model against transistors, TAC at 10 pC (`model`) | 1 % | 0.019 % | 0.068 % | 0.056 % | 0.061 % | met |
| Sequencer testbench, failed checks (`seq_bench`, 105 checks) | 0 | 0 | | | | met |
| Sequencer outputs unknown after reset (`seq_reset`) | 0 | 0 | | | | met |
| Sequencer flow: routing violations, setup and hold slack (`seq_flow`) | 0, 0 ns, 0 ns | 0, 38.68 ns, 0.132 ns | | | | met |

### 1.2 Rows of the design

The rows below are the project's own. The full list is in the datasheet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| CSP and TAC loop phase margin (`csp_loop`, `tac_loop`) | 45 deg | 68.1, 67.1 | 67.5, 68.5 | 66.8, 70.4 | 68.8, 65.1 | met |
| CSP trip (`csp_range`) | 1.2 to 1.6 pC | 1.405 pC | 1.498 pC | 1.525 pC | 1.302 pC | met |
| Reset landing, 1 us after the reset (`deadtime`) | 25 mV | -4.4 mV | -7.5 mV | -13.9 mV | -0.5 mV | met |
| Landing and dead time, 10 mismatch samples at tt | 25 mV, 15 us | -16.4 to +7.6 mV, 8.66 to 9.43 us | | | | met |
| FAST: dead time after 20 pC (`deadtime`) | 8 us | 4.47 us | 4.60 us | 4.51 us | 4.33 us | met |
| FAST: reset landing, and 10 mismatch samples at tt (`deadtime`) | 25 mV | 10.5 mV, -0.4 to +23.4 mV | 7.4 mV | -5.4 mV | 15.9 mV | met |
| FAST: TAC flat top at 10 pC, INL from 2, 10 and 20 pC (`linearity`) | 0.85 to 1.15 V, 1 % FS | 0.999 V, 0.001 % | 0.919 V, 0.004 % | 0.933 V, 0.006 % | 1.089 V, 0.003 % | met |
| Power-on one-shot, then 10 pC at 100 us (`startup`) | 20 to 50 us, 0.85 to 1.15 V | 28.6 us, 0.999 V | 31.5 us, 0.920 V | 27.2 us, 0.934 V | 25.0 us, 1.089 V | met |
| Transfer, flat top and TAC reset window (`channel`) | 0.5 to 2 us, 2 us, 0.5 us | 0.80, 3.04, 0.72 us | 0.88, 3.36, 0.79 us | 0.73, 2.80, 0.66 us | 0.69, 2.64, 0.63 us | met |
| Charge lost from IN at 20 pC (`csp_lost`) | 10 fC | 2.5 fC | 0.0 fC | 0.9 fC | 1.6 fC | met |
| IN at 40 pC (`overrange`) | 4 V | 5.17 V | 5.21 V | 5.26 V | 5.10 V | open |
| Model gain, INL, residual change (`model`) | 0.085 to 0.115 V/pC, 1 %, 1 % | 0.0999, 0.013 %, 0.060 % | 0.0909, 0.008 %, 0.48 % | 0.0909, 0.014 %, 0.60 % | 0.1110, 0.019 %, 0.48 % | met |
| Self-test: PASS in window, FAIL out of window (`selftest`) | both | yes | yes | yes | yes | met |
| TEST rise, return to 10 mV, hold (`test_driver`) | 10 ns, 35 ms, 1 kohm | 4.1 ns, 17.1 ms, 153 ohm | 6.1 ns, 16.1 ms, 218 ohm | 5.1 ns, 15.6 ms, 143 ohm | 2.9 ns, 18.3 ms, 111 ohm | met |
| CSP_OUT and slope over the first 2 ms of the return (`test_return`) | 200 mV, 0.33 V/ms | 81 mV, 0.26 V/ms | 108 mV, 0.23 V/ms | 59 mV, 0.23 V/ms | 62 mV, 0.30 V/ms | met |

IN above 4 V at 40 pC needs a clamp that is steeper than a MOS device allows; after three
recorded attempts in `doc/notes/attempts/` the row stays open with the built figure. The
model's residual change is larger than the transistors' at the ss and ff corners, because its
baseline coefficient, fitted from one reset that starts 0.3 V below V_Q, differs from its
charge coefficient times C_F by about 2.5 % there; the cause was not found (datasheet,
section 8).

### 1.3 Noise budget

The ENC splits over the device groups as below, from the `noise` bench of the same run, in
electrons rms. Groups add in quadrature. The bench holds TEST through 50 ohm; the TEST driver
holds it through 110 to 220 ohm, whose thermal noise would add about 5 to 7 e by the same
scaling (an estimate, not simulated).

| Group | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| input pair | 95 | 113 | 89 | 81 |
| folding sinks | 41 | 50 | 36 | 34 |
| PMOS load and cascodes | 17 | 20 | 15 | 14 |
| feedback network | 51 | 44 | 58 | 57 |
| VREF_IN filter | 32 | 27 | 34 | 38 |
| amplifier bias | 13 | 15 | 12 | 12 |
| detector series 50 ohm | 12 | 13 | 11 | 11 |
| input clamp | 7 | 8 | 5 | 6 |
| bias block | 6 | 6 | 4 | 6 |
| TEST hold | 3 | 3 | 3 | 2 |
| reset sinks, other blocks | 1 | 4 | 1 | 1 |
| total | 122 | 138 | 119 | 114 |

The feedback network is above its 35 e budget. Its PMOS resistor is a distributed RC line,
and a longer channel raises its resistance but adds the kit model's induced gate noise.

### 1.4 The drawn core

The core holds the amplifier, C_F and the twin sinks in 250 um by 254 um. The sinks are a
3 x 4 common-centroid array (pattern IRTI / RTTR / ITRI) inside a ring of dummies, and the
input pair is drawn in ABBA groups on one source rail. `signoff run signoff/csp_core.toml`
ends in SIGNOFF PASS: zero DRC errors, an LVS match, the planted layout fault caught, and the
core's own loop phase margin of 65.4, 64.6, 63.7 and 66.4 deg at tt, ss_hot, ss_cold and
ff_cold on the extracted layout (`core_loop`, limit 45 deg).

![CSP core layout](doc/csp_core_layout.png)

The benches simulate Magic's extraction with the fingers of each device merged back into one
device of the schematic's name (`layout/merge_fingers.py`), because ngspice found no operating
point with the 60 separate fingers on VREF_IN. The four units of each sink therefore share
one mismatch draw for their total area, which has the same spread in threshold as four
independent units.

### 1.5 Run time

The whole CI run, `.ci/run` on a clean clone of revision 3f26ee7 with both configurations and
the four planted faults, took 143.8 core-minutes (8,582 s user and 46 s system CPU time of the
process and its children, `/usr/bin/time`, 22.0 minutes of wall time on an idle 8-core machine).
That is over the ceiling of 120 as well as the budget of 60, and both stay an open item in
`signoff/pending`. Revision 3f26ee7 changes only comments and documents after revision 61ccc4d,
whose run took 133.8 core-minutes with the same devices, decks and figures, so the 7 % between
the two runs comes from the machine. Apart from the aim of one planted fault and the TEST
driver's divider units as instances of their own (63 devices more in the benches that hold it),
the design is the one that took 109.9 core-minutes on revision bcc760f; the run of revision
0f72558, without the divider change, took 132.3. `signoff sim` of `channel` at tt took 42.6 s
of CPU on the idle machine right after the run of 0f72558 against 34.7 s three and a half hours
before, beside other simulations, so the machine ran about a fifth slower than in the earlier
measurements. The planted memory capacitor fault now reruns the model at tt only, 3.2
core-minutes in the run of 3f26ee7 against 9.2 when it reran all four corners. Five attempts
are recorded in `doc/notes/attempts/ci_budget-*.md`; the fifth measured trtol 2, a maximum
time step in the long benches and KLU, and kept only the fault's new aim.

The table gives the minutes of each bench in that run, printed by `doc/run_cost.py` from the
run folders (the time from the deck to the last line of its log). The runs went eight at a
time on eight cores, so each time is close to the run's CPU time, and the column adds up to
about the whole run.

| Bench | Runs | Core-minutes |
|---|---|---|
| gain | 30 | 31.1 |
| linearity | 4 | 24.8 |
| residual | 4 | 15.9 |
| deadtime | 14 | 15.4 |
| model | 16 | 10.7 |
| overrange | 4 | 8.7 |
| selftest | 4 | 6.2 |
| test_return | 4 | 5.9 |
| startup | 4 | 5.1 |
| channel | 4 | 3.9 |
| fault memory_capacitor_size | 4 | 3.2 |
| csp_range | 4 | 2.8 |
| baseline_step | 4 | 1.2 |
| csp_lost | 4 | 1.1 |
| fault tac_capacitor_size | 1 | 0.7 |
| test_driver_power | 4 | 0.6 |
| test_driver | 4 | 0.4 |
| shift_up | 4 | 0.4 |
| noise | 4 | 0.3 |
| shift_down | 4 | 0.3 |
| csp_loop | 4 | 0.1 |
| power | 1 | 0.1 |
| tac_loop | 4 | 0.1 |
| tac_range | 4 | 0.1 |
| core_loop | 4 | 0.0 |
| all | 142 | 139.3 |

A deck's `.tran` print step also caps ngspice's time step when no maximum is given, but at
trtol 1 the step of the channel benches is set by the truncation error: a maximum step ten
times the print step saved 10 % on `channel` and nothing on `deadtime` (attempt 4).

The crossing runs (`make crossings`, outside CI) are recorded in `doc/crossings.rst`.

The waveforms below are one 10 pC event at tt on the schematic. `make demo` writes them to
`build/demo/demo.png`, and `doc/demo_10pc.png` is a copy of that plot from revision 93ff817. The
deck reads 1.0016 V above the reset level, and flat-top averaging (`python/heiboost/flattop.py`)
1.0026 V, because it takes the reset level as the mean of the 0.25 us before SAT rises and the
deck takes it where the sinks turn on.

![10 pC event](doc/demo_10pc.png)

## 2. Blocks

The channel contains the blocks below, one file each.

| Block | File | Content |
|---|---|---|
| CSP core (drawn) | `design/csp_core.spice` | PMOS-input folded cascode with 147 uA in each input device, C_F, twin cascoded 2 uA sinks in 700 um2 of units, filter bypass for power-on |
| CSP | `design/csp.spice` | the core, level-shifted PMOS feedback resistor with self-cutting series switch, power-on switch around the level shift, n+-only input clamp, sink bias with a second unit for FAST |
| comparator | `design/comparator.spice` | replica op-amp buffer, 66-unit release ladder with the tap switched by FAST, trip tap pulled down by a supply-dependent current, trip and release comparators, set-reset latch |
| baseline | `design/baseline.spice` | long-channel PMOS pseudo-resistor with a replica level shifter, C_LPF, hold and transfer switches, DRIFT window |
| TAC | `design/tac.spice` | two-stage Miller integrator, C_TAC = 10 pF, reset to a 0.3 V offset |
| ctrl | `design/ctrl.spice` | phase logic in 3.3 V transistors, TAC reset latch, timers on cap_cmim, reset-width timer, PILEUP latch, power-on one-shot |
| bias | `design/bias.spice` | block currents and references from IBIAS = 10 uA, VREF_IN filtered over about 35 ms and bypassed during power-on |
| SAT level shifter | `design/shift_down.spice` | thick-oxide inverter on VDDD, then a thin-oxide inverter |
| TEST_DRV level shifter | `design/shift_up.spice` | cross-coupled latch with thick-oxide pull-downs driven from VDDD, output inverter |
| TEST driver | `design/test_driver.spice` | PMOS step, return ramp from 1 uA / 4096 in equal-unit mirrors, end-of-ramp detector and 110 to 220 ohm hold |
| self-test sequencer | `rtl/seq.sv` | SystemVerilog at VDDD with a 20 MHz clock: step, count, window, 2^20-cycle wait |

## 3. Use

Two commands serve a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem,
KLayout, Magic, netgen and Python 3:

    make demo       # a 10 pC event through the channel at tt: build/demo/demo.png and the TAC amplitude
    make check      # builds the netlist and the layout, runs the Python tests, then signoff run on every configuration

Both install the pinned Python packages of `requirements.txt` first. `bash .ci/run` installs
make, patch and Icarus Verilog if they are missing and then runs `make check`; the sequencer's
flow uses OpenROAD-flow-scripts from `$FLOW_HOME`. Outside CI, `make records` fits the channel
model at the four corners (`make model-fit`) and writes the fine linearity sweep, the spectra
and the main curves into `doc/` (also one at a time: `make linearity-fine`, `make spectra`,
`make curves`), `make flow` takes the sequencer through the stock flow into `build/flow/`, and
`make characteristics` writes the datasheet's table from the last signoff run. `make layout` builds the core's
GDS and its extracted netlist in `build/layout/`, `make nodeset` writes the operating-point
guesses that the channel benches start from (`build/nodeset.spice`, generated by
`python/heiboost/nodeset.py` from the fixture's own operating point at tt, ss_hot and
ff_cold), and `make crossings` runs the block benches at the crossings of the ranges.

During a 20 pC event IN rises to about 3.35 V, above VDD at the 3.0 V corners, and to about
5.2 V at 40 pC. The benches do not yet hold an input pad. The datasheet, section 3, says what the
kit's analog pad does to the channel, and `signoff/pending` lists it.

At power-up the channel needs VDDD within its range before VDD starts to rise and VDD rising
from 0 in about 10 us, and the TEST driver needs 1 uA into IREF. The datasheet, section 3, says
what goes wrong outside these conditions.

The project needs `signoff`, the sign-off command of this workplace, which is installed on the
machine and is not part of the project. Only a last line of SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on `signoff/pending`, the list of rows not yet met
and parts not yet built, which CI prints.

## 4. Repository

The folders hold the following.

| Folder | Holds |
|---|---|
| `design/` | one SPICE subcircuit a block, sizes explained beside the devices |
| `layout/` | the KLayout script of the drawn core, the finger merge of its extraction and the picture script |
| `xschem/` | block symbols (generated by `make_symbols.py`), the channel schematic and its xschemrc |
| `rtl/`, `tb/` | the self-test sequencer, its testbench and reset test, the behavioural channel and the co-simulation wrapper |
| `flow/` | the stock OpenROAD flow's configuration, constraints and the script that runs it |
| `benches/` | plain ngspice decks of the sign-off benches, the model's block benches, the logic benches' scripts and the demo deck |
| `python/heiboost/` | the channel model and its bench, flat-top averaging, ENC integration, raw-file reader, operating-point guesses, records, demo |
| `tests/` | pytest tests of the Python code, own inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | `heiboost.toml`, `csp_core.toml`, the locked `heiboost.limits.toml`, and `pending` |
| `crossings/` | the configuration of the crossing runs |
| `doc/` | the datasheet and its generated table, the design review record, the crossing record, the model's records, the plots with their scripts, and `notes/` on each design failure |
