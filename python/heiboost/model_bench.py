# ============================================================================
# model_bench.py  Channel model from block benches, against transistors
# ============================================================================
"""Command bench `model`: fits the channel model at one corner and checks it.

Runs the block benches benches/model_sinks.sp, benches/model_reset.sp and
benches/noise.sp at the corner that signoff gives ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST), fits the parameters of heiboost.model, writes them to
model.json in $SIGNOFF_DIR, prints the model's own figures, then runs the
transistor channel at 10 pC (benches/channel.sp) and prints the difference.
Exits non-zero when a simulation fails or a figure is missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from heiboost import enc, model, rawfile

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["csp_core", "bias", "comparator", "ctrl", "baseline", "tac"]
EXPANDED = {"benches/fixture.spice", "build/channel.spice"}
FAILURE = re.compile(r"^(Error|.*simulation\(s\) aborted|.*Transient op failed|.*timestep too small)", re.M | re.I)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)

RESET_SLOPES = [2.0e6, 2.0e6, 1.5e6]
RESET_LIFTS = [0.3, 0.0, 0.0]
ENC_TAU = 1e-6


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def body(path, seen=()):
    """Deck lines with the fixture and channel expanded and the listed cells dropped."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            included = match[1]
            if included in EXPANDED:
                if included in seen:
                    raise BenchError(f"{path} includes {included} twice")
                lines += body(included, seen + (included,))
                continue
            if included.startswith("design/") and Path(included).stem in CELLS:
                continue
            line = f".include {ROOT / included}"
        lines.append(line)
    return lines


def run(name, folder, source=None):
    """Runs benches/NAME.sp (or the deck at source) in folder/NAME, returns its figures."""
    deck_lines = body(source or f"benches/{name}.sp")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = [deck_lines[0], f".include {header}", f".include {netlist}"] + deck_lines[1:]
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise BenchError(f"{name} failed, see {work / 'run.log'}")
    return {key: float(value) for key, value in FIGURE.findall(log)}, work


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"missing figures {', '.join(missing)}")
    return [figures[name] for name in names]


def table(path, columns):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is not a table of {columns} finite columns")
    return data


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def fit(folder):
    sinks, sinks_dir = run("model_sinks", folder)
    v_in_idle, c_in, v_floor, v_q_replica = need(sinks, "v_in_idle", "c_in_f", "v_out_floor", "v_q_replica")
    i_in_idle, i_tac = (abs(value) for value in need(sinks, "i_sink_idle_a", "i_tac_a"))
    sweep = table(sinks_dir / "sink_sweep.txt", 2)
    noise_in = table(sinks_dir / "noise_sink_in.txt", 2)
    noise_tac = table(sinks_dir / "noise_sink_tac.txt", 2)
    noise_out = table(sinks_dir / "noise_tac_out.txt", 2)
    if not np.array_equal(noise_in[:, 0], noise_tac[:, 0]):
        raise BenchError("the two sink noise spectra are on different grids")

    # reset path: charge and amplitude against RST width
    reset, _ = run("model_reset", folder)
    widths = np.array([need(reset, f"reset_us_{k}")[0] for k in (1, 2, 3)]) * 1e-6
    charges = np.array([need(reset, f"charge_pc_{k}")[0] for k in (1, 2, 3)]) * 1e-12
    releases = np.array([need(reset, f"release_v_{k}")[0] for k in (1, 2, 3)])
    tails = np.array([need(reset, f"tail_pc_{k}")[0] for k in (1, 2, 3)]) * 1e-12
    amplitudes = np.array([need(reset, f"amplitude_v_{k}")[0] for k in (1, 2, 3)])
    # the first event starts from a settled idle state, the other two follow it
    i_reset, q_edges = np.polyfit(widths[1:], charges[1:], 1)
    system = np.column_stack([charges, RESET_LIFTS, np.ones(3)])
    tac_gain, tac_baseline, tac_pedestal = np.linalg.solve(system, amplitudes)

    # CSP noise and C_F from the noise bench
    _, noise_dir = run("noise", folder)
    try:
        spectra = rawfile.read(noise_dir / "noise_spectra.raw")[0]
        transfer = rawfile.read(noise_dir / "transfer.raw")[0]
    except rawfile.RawFileError as error:
        raise BenchError(str(error))
    frequency = np.real(spectra["frequency"])
    transfer_frequency = np.real(transfer["frequency"])
    output = next(values for key, values in transfer.items() if key.lower() in ("v(csp_out)", "csp_out"))
    enc_e = enc.enc_electrons(frequency, np.real(spectra["onoise_spectrum"]), transfer_frequency, output, ENC_TAU)
    # mid-band transimpedance, where the loop gain is high and the feedback resistor negligible
    index = int(np.argmin(np.abs(transfer_frequency - 1e5)))
    c_f = 1 / (2 * np.pi * transfer_frequency[index] * abs(output[index]))
    # one pole above that: -1/(H*j*omega*C_F) = 1 + j*omega*lag, read at 1 MHz
    index = int(np.argmin(np.abs(transfer_frequency - 1e6)))
    omega = 2 * np.pi * transfer_frequency[index]
    pole = 1 / (output[index] * 1j * omega * c_f)
    pole = pole if pole.real > 0 else -pole
    csp_lag = pole.imag / omega

    white = noise_out[(noise_out[:, 0] >= 1e5) & (noise_out[:, 0] <= 1e6), 1]
    if white.size == 0:
        raise BenchError("the TAC output noise has no points from 100 kHz to 1 MHz")

    parameters = model.Parameters(
        corner=os.environ.get("SIGNOFF_CORNER", "unknown"),
        temperature=float(os.environ["SIGNOFF_TEMP"]),
        c_f=c_f,
        c_in=c_in,
        q_sat=c_f * (v_q_replica - v_floor),
        sink_voltage=sweep[:, 0].tolist(),
        sink_current=sweep[:, 1].tolist(),
        v_in_idle=v_in_idle,
        i_reset=i_reset,
        q_edges=q_edges,
        release_slopes=RESET_SLOPES,
        release_levels=releases.tolist(),
        tail_charge=float(np.mean(tails)),
        csp_lag=csp_lag,
        tac_gain=tac_gain,
        tac_baseline=tac_baseline,
        tac_pedestal=tac_pedestal,
        c_tac=(i_tac / i_in_idle) / tac_gain,
        enc_e=enc_e,
        noise_frequency=noise_in[:, 0].tolist(),
        sink_in_noise=noise_in[:, 1].tolist(),
        sink_tac_noise=noise_tac[:, 1].tolist(),
        tac_white_noise=float(np.median(white)),
    )
    return parameters


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parameters = fit(folder)
        model.save(parameters, folder / "model.json")

        gain, inl_pct, _, _ = model.line_fit(parameters)
        _, width, _ = model.reset(parameters, model.AGREEMENT_CHARGE)
        predicted = model.amplitude(parameters, model.AGREEMENT_CHARGE)
        figures = {
            "gain_v_per_pc": gain,
            "inl_pct": inl_pct,
            "residual_change_pct": model.residual_change_pct(parameters),
            "enc_e": parameters.enc_e,
            "landing_mv": 1e3 * model.landing(parameters),
            "reset_10pc_us": 1e6 * width,
            "fwhm_10pc_pct": model.resolution_fwhm_pct(parameters, model.AGREEMENT_CHARGE),
            "c_f_pf": 1e12 * parameters.c_f,
            "c_in_pf": 1e12 * parameters.c_in,
            "c_tac_pf": 1e12 * parameters.c_tac,
            "i_reset_ua": 1e6 * parameters.i_reset,
            "csp_lag_ns": 1e9 * parameters.csp_lag,
            "model_10pc_v": predicted,
        }

        channel, _ = run("channel", folder)
        (transistors,) = need(channel, "tac_10pc_v")
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["transistor_10pc_v"] = transistors
    figures["error_pct"] = 100 * abs(predicted - transistors) / transistors
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
