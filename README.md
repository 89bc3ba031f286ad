# heiboost

heiboost is one channel of a multichannel readout chip for segmented silicon detectors. It is a
low-noise charge-sensitive preamplifier (CSP) with a fast reset and a baseline-corrected
time-to-amplitude converter (TAC), on IHP SG13G2 with the 3.3 V devices. Events below the
trip, 1.3 to 1.5 pC over the corners, are integrated linearly on C_F = 1 pF. A larger event
saturates the CSP, a comparator asserts SAT, and a 2 uA cascoded sink removes the input charge
while its twin charges the TAC.
The TAC flat top is

    V_TAC = (I_RESET*T - C_LPF*(V1 - V0)) / C_TAC        C_LPF = C_F = 1 pF, C_TAC = 10 pF

so it measures the event charge at 0.1 V/pC whatever residual charge sat on C_F. The technique
follows *Experimental Performance of a Highly-Innovative Low-Noise Charge-Sensitive
Preamplifier With Integrated Range-Booster* (Pullia and Capra), sections 2 and 3.

![channel top level](doc/channel.png)

The block diagram is the xschem top level `xschem/channel.sch`, written to `doc/channel.png` by
`make diagram`. Each block is a hand-written SPICE subcircuit in `design/` beneath its symbol.
The CSP amplifier with C_F and the twin sinks is drawn (`layout/csp_core.py`), and every channel
bench simulates that core from its extracted layout.

## 1. Results

The figures below come from the `signoff run signoff/heiboost.toml` inside one `.ci/run` on a
clean clone of this revision, at the
four locked corners tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold
(3.6 V, -20 C). Every block is simulated from its schematic except the CSP core, which is
simulated from its extracted layout (capacitance only). The ENC is an estimate from .noise.
Rows not met stand in `signoff/pending`.

### 1.1 Rows of the specification and of the design

The table gives each row with its limit, its figure at each corner and its state.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| TAC flat top at 10 pC (`channel`) | 0.95 to 1.05 V at tt, 0.85 to 1.15 V | 0.999 V | 0.920 V | 0.934 V | 1.089 V | met |
| TAC INL, 2 to 20 pC, five events (`linearity`) | 1 % FS | 0.015 % | 0.017 % | 0.019 % | 0.021 % | met |
| Residual 0 to 0.56 pC, 3 pC event (`residual`) | 1 % | 0.023 % | 0.042 % | 0.011 % | 0.120 % | met |
| Dead time after 20 pC (`deadtime`) | 15 us (stretch 8 us) | 8.89 us | 9.13 us | 8.97 us | 8.62 us | met, stretch missed |
| Reset landing, 1 us after the reset | 25 mV | -4.8 mV | -7.9 mV | -14.2 mV | -0.9 mV | met |
| Landing and dead time, 10 mismatch samples at tt | 25 mV, 15 us | -13.4 to +1.2 mV, 8.66 to 9.43 us | | | | met |
| Gain spread, 30 mismatch samples (`gain`) | sigma/mean 0.5 % | 0.195 % | | | | met |
| ENC, 4 pF, CR-(RC)^4, 1 us (`noise`) | 250 e (stretch 150 e) | 122 e | 138 e | 119 e | 114 e | met, stretch met |
| Static power (`power`) | 2.0 mW at tt | 1.53 mW | | | | met |
| CSP loop phase margin (`csp_loop`) | 45 deg | 68.1 | 67.5 | 66.8 | 68.8 | met |
| TAC loop phase margin, worst mode (`tac_loop`) | 45 deg | 67.1 | 68.5 | 70.4 | 65.1 | met |
| CSP trip (`csp_range`) | 1.2 to 1.6 pC | 1.405 pC | 1.498 pC | 1.525 pC | 1.302 pC | met |
| CSP step of 1.2 pC against 4 x 0.3 pC | 1 % | 0.07 % | 0.02 % | 0.08 % | 0.09 % | met |
| Power-on one-shot (`startup`) | 20 to 50 us | 28.5 us | 31.5 us | 27.2 us | 25.0 us | met |
| Idle from 0 V, then 10 pC at 100 us | idle, 0.85 to 1.15 V | 0.999 V | 0.920 V | 0.934 V | 1.089 V | met |
| Transfer, flat top and TAC reset window | 0.5 to 2 us, 2 us, 0.5 us | 0.79, 3.03, 0.72 us | 0.87, 3.36, 0.79 us | 0.73, 2.80, 0.66 us | 0.69, 2.64, 0.63 us | met |
| TAC_RST edges in one sequence | exactly 2 | 2 | 2 | 2 | 2 | met |
| TAC headroom at 20 pC, summing node on its flat top (`tac_range`) | 0.3 V, 5 mV | 1.01 V, 1.7 mV | 0.88 V, 2.0 mV | 0.90 V, 1.4 mV | 1.09 V, 1.6 mV | met |
| TAC reset level 0.5 us into a reset | 2 mV | 0.87 mV | 0.17 mV | 0.69 mV | 0.19 mV | met |
| Baseline X after a 0.56 V fall, 150 us (`baseline_step`) | 5 mV | < 0.001 mV | < 0.001 mV | < 0.001 mV | < 0.001 mV | met |
| Baseline hold error, kick when S_H closes | 5 mV, 2 mV | 2.0, 0.85 mV | 1.9, 0.50 mV | 1.9, 0.53 mV | 2.3, 1.27 mV | met |
| Charge lost from IN at 2 / 10 / 20 pC (`csp_lost`) | 10 fC | 0.6 / 1.8 / 2.4 | 0.3 / 0.6 / 0.2 | 0.8 / 0.5 / 2.2 | 0.1 / 2.1 / 1.4 | met |
| IN at 40 pC (`overrange`) | 4 V | 5.17 V | 5.21 V | 5.26 V | 5.10 V | open |
| PILEUP through the 40 pC and pile-up flat tops | high | yes | yes | yes | yes | met |
| PILEUP low for the clean event 5 us after a pile-up | low | yes | yes | yes | yes | met |
| Channel back in idle after overrange | idle | yes | yes | yes | yes | met |
| 3 pC event 20 us after 0.56 pC: within 1 % or flagged | flagged or 1 % | flagged (2.8 % off) | flagged | flagged | flagged | met |
| Model agreement, sequencer bench, reset test and flow | | | | | | not built |

IN above 4 V at 40 pC needs a clamp that is steeper than a MOS device allows; after three
recorded attempts in `doc/notes/attempts/` the row stays open with the built figure.

### 1.2 Noise budget

The ENC splits over the device groups as below, from the `noise` bench of the same run, in
electrons rms. Groups add in quadrature.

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

### 1.3 The drawn core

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

### 1.4 Run time

The whole CI run, `.ci/run` on a clean clone with both configurations and the planted faults,
took 60.9, 57.8 and 58.6 core-minutes in three runs of this revision (user and system CPU
time of the process and its children, `/usr/bin/time`, on an otherwise idle 8-core machine;
8.4 to 8.8 minutes of wall time). The budget is 60 core-minutes, which the first run exceeded,
so this
stays an open item in `signoff/pending` after three recorded attempts
(`doc/notes/attempts/ci_budget-*.md`). By the times of the run folders, in the first run, the
gain bench's 30 samples took 20.5 core-minutes, residual 8.4, linearity 8.3, overrange 6.3,
deadtime with its 10 samples 5.7 and startup 3.7; `signoff/csp_core.toml`, the operating-point
guesses, the tests and the builds took about one core-minute together. Earlier revisions of
this design took 91 to 112 core-minutes; the channel benches now start from operating-point
guesses (`make nodeset`), and the comparator holds 44 rhigh units instead of 242. Looser
simulator tolerances (reltol 3e-4 or 1e-3) would save a further quarter, but they stopped the
channel run at tt with "timestep too small" at the release of the reset, where one coarse step
takes RST, SAT, XFER and the TAC reset latch through their edges together; the runs keep gear
integration, reltol 1e-4 and trtol 1.

The crossing runs (`make crossings`, outside CI) are recorded in `doc/crossings.rst`.

The waveforms below are one 10 pC event at tt on the schematic. `make demo` writes them to
`build/demo/demo.png`, and `doc/demo_10pc.png` is a copy of that plot from this revision. The
TAC reads 1.0016 V above its reset level.

![10 pC event](doc/demo_10pc.png)

## 2. Blocks

The channel contains the blocks below, one file each.

| Block | File | Content |
|---|---|---|
| CSP core (drawn) | `design/csp_core.spice` | PMOS-input folded cascode with 147 uA in each input device, C_F, twin cascoded 2 uA sinks in 700 um2 of units, filter bypass for power-on |
| CSP | `design/csp.spice` | the core, level-shifted PMOS feedback resistor with self-cutting series switch, power-on switch around the level shift, n+-only input clamp, sink bias |
| comparator | `design/comparator.spice` | replica op-amp buffer, 33-unit release ladder, trip tap pulled down by a supply-dependent current, trip and release comparators, set-reset latch |
| baseline | `design/baseline.spice` | long-channel PMOS pseudo-resistor with a replica level shifter, C_LPF, hold and transfer switches, DRIFT window |
| TAC | `design/tac.spice` | two-stage Miller integrator, C_TAC = 10 pF, reset to a 0.3 V offset |
| ctrl | `design/ctrl.spice` | phase logic in 3.3 V transistors, TAC reset latch, timers on cap_cmim, PILEUP latch, power-on one-shot |
| bias | `design/bias.spice` | block currents and references from IBIAS = 10 uA, VREF_IN filtered over about 35 ms and bypassed during power-on |

## 3. Use

Two commands serve a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem,
KLayout, Magic, netgen and Python 3:

    make demo       # a 10 pC event through the channel at tt: build/demo/demo.png and the TAC amplitude
    make check      # builds the netlist and the layout, runs the Python tests, then signoff run on every configuration

Both install the pinned Python packages of `requirements.txt` first. `bash .ci/run` installs
make and patch if they are missing and then runs `make check`. `make layout` builds the core's
GDS and its extracted netlist in `build/layout/`, `make nodeset` writes the operating-point
guesses that the channel benches start from (`build/nodeset.spice`, generated by
`python/heiboost/nodeset.py` from the fixture's own operating point at tt, ss_hot and
ff_cold), and `make crossings` runs the block benches at the crossings of the ranges.

During a 20 pC event IN rises to about 3.45 V, above VDD at the 3.0 V corners. The input pad
must therefore have no diode to VDD, or one to a higher rail.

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
| `benches/` | plain ngspice decks of the sign-off benches, and the demo deck |
| `python/heiboost/` | ENC integration of the noise bench, raw-file reader, operating-point guesses, demo |
| `tests/` | pytest tests of the Python code, and planted faults in `tests/faults/` |
| `signoff/` | `heiboost.toml`, `csp_core.toml`, the locked `heiboost.limits.toml`, and `pending` |
| `crossings/` | the configuration of the crossing runs |
| `doc/` | the design review record, the crossing record, the plots and `notes/` on each design failure |
