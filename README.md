# heiboost

heiboost is one channel of a multichannel readout chip for segmented silicon detectors. It is a
low-noise charge-sensitive preamplifier (CSP) with a fast reset and a baseline-corrected
time-to-amplitude converter (TAC), on IHP SG13G2 with the 3.3 V devices. Events below about
1.3 pC are integrated linearly on C_F = 1 pF. A larger event saturates the CSP, a comparator
asserts SAT, and a 2 uA cascoded sink removes the input charge while its twin charges the TAC.
The TAC flat top is

    V_TAC = (I_RESET*T - C_LPF*(V1 - V0)) / C_TAC        C_LPF = C_F = 1 pF, C_TAC = 10 pF

so it measures the event charge at 0.1 V/pC whatever residual charge sat on C_F. The technique
follows *Experimental Performance of a Highly-Innovative Low-Noise Charge-Sensitive
Preamplifier With Integrated Range-Booster* (Pullia and Capra), sections 2 and 3.

![channel top level](doc/channel.png)

The block diagram is the xschem top level `xschem/channel.sch`, written to `doc/channel.png` by
`make diagram`. Each block is a hand-written SPICE subcircuit in `design/` beneath its symbol.

## 1. Results

The figures below come from one `signoff run signoff/heiboost.toml` of this revision, on the
schematic (no layout is drawn yet), at the four locked corners tt (3.3 V, 27 C), ss_hot
(3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C). The ENC is an estimate from
.noise. Rows not met stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| TAC flat top at 10 pC (`channel`) | 0.95 to 1.05 V at tt, 0.85 to 1.15 V | 1.001 V | 0.922 V | 0.936 V | 1.092 V | met |
| TAC_RST edges in one sequence | exactly 2 | 2 | 2 | 2 | 2 | met |
| TAC INL, 2 to 20 pC (`linearity`) | 1 % FS | 0.055 % | 0.052 % | 0.057 % | 0.048 % | met |
| Residual 0 to 0.56 pC, 3 pC event (`residual`) | 1 % | 0.11 % | 0.26 % | 0.03 % | 0.13 % | met |
| Dead time after 20 pC (`deadtime`) | 15 us (stretch 8 us) | 8.9 us | 22 us | 22 us | 22 us | open at ss and ff |
| Gain spread, 30 mismatch samples (`gain`) | sigma/mean 0.5 % | 0.22 % | | | | met |
| ENC, 4 pF, CR-(RC)^4, 1 us (`noise`) | 250 e (stretch 150 e) | 243 e | 283 e | 232 e | 219 e | open at ss_hot |
| Static power (`power`) | 2.0 mW at tt | 1.69 mW | | | | met |
| CSP loop phase margin (`csp_loop`) | 45 deg | 74.2 | 74.4 | 72.9 | 74.3 | met |
| TAC loop phase margin, worst mode (`tac_loop`) | 45 deg | 67.1 | 68.5 | 70.4 | 65.1 | met |
| Baseline X after a 0.56 V fall, 150 us | 5 mV | 0.76 mV | 0.63 mV | 0.54 mV | 0.94 mV | met |
| Baseline hold error | 5 mV | 0.11 mV | 0.11 mV | 0.14 mV | 0.21 mV | met |
| Charge lost from IN at 2 / 10 / 20 pC | 10 fC | 0.3 / 3.4 / 4.1 | 8.6 / 3.7 / 3.6 | 26.0 / 4.0 / 11.1 | 5.3 / 7.9 / 6.6 | open at ss_cold |
| IN at 40 pC (`overrange`) | 4 V | 5.24 V | 5.25 V | 5.30 V | 5.17 V | open |
| PILEUP through the 40 pC and pile-up flat tops | high | yes | yes | yes | yes | met |
| PILEUP low for the next clean event | low | yes | no | no | yes | open at ss |
| Channel back in idle after overrange | idle | yes | yes | yes | yes | met |
| 3 pC event 20 us after 0.56 pC: within 1 % or flagged | flagged or 1 % | flagged (11.9 % off) | flagged | flagged | flagged | met |
| Model agreement, sequencer bench, reset test and flow | | | | | | not built |

The whole run, with its planted fault, took 163 core-minutes (23 minutes on 8 cores) against a
budget of 60 core-minutes; this is an open item. The gain bench (30 samples), linearity and
residual take 130 of them.

The waveforms below are one 10 pC event at tt on the schematic. `make demo` writes them to
`build/demo/demo.png`, and `doc/demo_10pc.png` is a copy of that plot from this revision. The
TAC reads 1.0008 V above its reset level.

![10 pC event](doc/demo_10pc.png)

## 2. Blocks

The channel contains six blocks, one file each.

| Block | File | Content |
|---|---|---|
| CSP core | `design/csp_core.spice`, `csp_amp.spice`, `sinks.spice` | PMOS-input folded cascode, C_F, level-shifted PMOS feedback resistor with self-cutting series switch, n+-only input clamp, twin cascoded 2 uA sinks in 700 um2 units |
| comparator | `design/comparator.spice` | trip and release comparators on a ladder from the buffered V_Q replica, set-reset latch |
| baseline | `design/baseline.spice` | 10 nA slew-limited follower, C_LPF, hold and transfer switches, DRIFT window comparator |
| TAC | `design/tac.spice` | two-stage Miller integrator, C_TAC = 10 pF, reset to a 0.3 V offset |
| ctrl | `design/ctrl.spice` | phase logic in 3.3 V transistors, TAC reset latch, timers on cap_cmim, PILEUP latch |
| bias | `design/bias.spice` | block currents and references from IBIAS = 10 uA, VREF_IN filtered over about 35 ms |

## 3. Use

Two commands serve a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem
and Python 3:

    make demo       # a 10 pC event through the channel at tt: build/demo/demo.png and the TAC amplitude
    make check      # builds the netlist, runs the Python tests, then signoff run on every configuration

`bash .ci/run` installs the pinned Python packages of `requirements.txt` (and make and patch if
missing) and then runs `make check`.

The project needs `signoff`, the sign-off command of this workplace, which is installed on the
machine and is not part of the project. Only a last line of SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on `signoff/pending`, the list of rows not yet met
and parts not yet built, which CI prints.

## 4. Repository

| Folder | Holds |
|---|---|
| `design/` | one SPICE subcircuit a block, sizes explained beside the devices |
| `xschem/` | block symbols (generated by `make_symbols.py`), the channel schematic and its xschemrc |
| `benches/` | plain ngspice decks of the sign-off benches, and the demo deck |
| `python/heiboost/` | ENC integration of the noise bench, raw-file reader, demo |
| `tests/` | pytest tests of the Python code, and planted faults in `tests/faults/` |
| `signoff/` | `heiboost.toml`, the locked `heiboost.limits.toml`, and `pending` |
| `doc/` | the design review record, the block diagram and `notes/` on each design failure |
