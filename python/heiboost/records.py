# ============================================================================
# records.py  Fine linearity sweep and spectra from the model
# ============================================================================
"""Writes the model's long records into doc/.

    python -m heiboost.records linearity FOLDER [COMMAND]   # make linearity-fine
    python -m heiboost.records spectra FOLDER [COMMAND]     # make spectra
    python -m heiboost.records curves FOLDER [COMMAND]      # make curves

FOLDER holds one signoff run of the `model` bench for each corner
(FOLDER/CORNER/spec/model/CORNER/model.json). Each record is an .rst page and
a PNG, both written here, naming the revision, the date and the command of
the run (COMMAND, by default the make target of the record).
"""

import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from heiboost import enc, flattop, model, model_bench, rawfile

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SUPPLY = {"tt": 3.3, "ss_hot": 3.0, "ss_cold": 3.0, "ff_cold": 3.6}
INL_LIMIT_PCT = 1.0
FINE_CHARGES = np.round(np.arange(2.0, 20.0 + 1e-9, 0.1), 1) * 1e-12
LINES = [2e-12, 5e-12, 10e-12, 20e-12]
EVENTS = 1000
SEED = 20261222
REFERENCE_FWHM_PCT = (0.13, 0.43)


def run_name(command):
    # the records rewrite files in doc/, so only changes elsewhere mark the tree dirty
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    if changed:
        revision += " with uncommitted changes"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"`{command}` at revision {revision} on {date}"


COMMAND = {}


def heading(title, command):
    command = COMMAND.get("name", command)
    return [title, "=" * len(title), "",
            f"This record was written by {run_name(command)} (python/heiboost/records.py)."]


def parameters(folder):
    found = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "spec" / "model" / corner / "model.json"
        if not path.is_file():
            raise SystemExit(f"records: no model fit at {path}")
        found[corner] = model.load(path)
    return found


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ----------------------------------------------------------------------------
# Fine linearity sweep
# ----------------------------------------------------------------------------
def linearity(folder):
    fits = parameters(folder)
    plt = pyplot()
    figure, (transfer_axis, inl_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    rows = []
    for corner, fit in fits.items():
        gain, inl_pct, values, deviation = model.line_fit(fit, FINE_CHARGES)
        worst = FINE_CHARGES[np.argmax(np.abs(deviation))]
        rows.append((corner, gain, inl_pct, worst, values[0], values[-1]))
        transfer_axis.plot(FINE_CHARGES * 1e12, values, label=corner, linewidth=1)
        inl_axis.plot(FINE_CHARGES * 1e12, 100 * deviation / (gain * 1e12 * model.FULL_SCALE),
                      label=corner, linewidth=1)
    transfer_axis.set_ylabel("TAC amplitude (V)")
    inl_axis.set_ylabel("INL (% of 20 pC)")
    inl_axis.set_xlabel("event charge (pC)")
    for axis in (transfer_axis, inl_axis):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    transfer_axis.set_title("TAC transfer, channel model, 0.1 pC steps")
    figure.tight_layout()
    figure.savefig(DOC / "linearity_fine.png", dpi=80)

    lines = heading("Fine linearity sweep", "make linearity-fine") + [
        "The figures come from the channel model, whose parameters were fitted by the `model` bench at",
        "each corner from block benches of the schematic blocks and the extracted CSP core. The charge",
        "runs from 2 to 20 pC in 0.1 pC steps, and the INL is taken from a least-squares line, in percent",
        f"of the 20 pC full scale, against a limit of {INL_LIMIT_PCT} %.",
        "",
        "The table gives the gain, the INL and the charge where the INL is largest.",
        "",
        "=========  ============  ========  ===========  ============  =============  ======",
        "Corner     Gain (V/pC)   INL (%)   Worst (pC)   At 2 pC (V)   At 20 pC (V)   State",
        "=========  ============  ========  ===========  ============  =============  ======",
    ]
    for corner, gain, inl_pct, worst, first, last in rows:
        state = "met" if inl_pct <= INL_LIMIT_PCT else "FAILED"
        lines.append(f"{corner:<9}  {gain:<12.5f}  {inl_pct:<8.4f}  {worst * 1e12:<11.1f}  "
                     f"{first:<12.4f}  {last:<13.4f}  {state}")
    lines += ["=========  ============  ========  ===========  ============  =============  ======", "",
              ".. image:: linearity_fine.png", ""]
    (DOC / "linearity_fine.rst").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if all(row[2] <= INL_LIMIT_PCT for row in rows) else 1


# ----------------------------------------------------------------------------
# Pulse-height spectra
# ----------------------------------------------------------------------------
def spectra(folder):
    fits = parameters(folder)
    rng = np.random.default_rng(SEED)
    plt = pyplot()
    figure, (spectrum_axis, resolution_axis) = plt.subplots(2, 1, figsize=(6.4, 6.4))

    typical = fits["tt"]
    gain = model.line_fit(typical)[0] * 1e12
    measured = []
    for charge in LINES:
        time, tac, ft_valid, sat = model.event_waveforms(typical, charge, EVENTS, rng)
        heights = flattop.amplitudes(time, tac, ft_valid, sat, logic_high=SUPPLY["tt"])
        if heights.size != EVENTS:
            raise SystemExit(f"records: {heights.size} of {EVENTS} events found at {charge * 1e12:g} pC")
        charges = heights / gain
        fwhm_pct = 100 * model.FWHM_PER_SIGMA * np.std(charges) / np.mean(charges)
        measured.append((charge, np.mean(charges), fwhm_pct))
        spectrum_axis.hist(100 * (charges / charge - 1), bins=np.linspace(-0.4, 0.4, 81), histtype="step",
                           label=f"{charge * 1e12:g} pC, FWHM {fwhm_pct:.3f} %")
    spectrum_axis.set_xlabel("charge from the TAC amplitude against the line (%)")
    spectrum_axis.set_ylabel(f"events of {EVENTS} in 0.01 %")
    spectrum_axis.set_title("Pulse-height spectra, channel model, tt")
    spectrum_axis.legend(fontsize=8)

    sweep = np.linspace(2e-12, 20e-12, 37)
    for corner, fit in fits.items():
        curve = [model.resolution_fwhm_pct(fit, charge) for charge in sweep]
        resolution_axis.plot(sweep * 1e12, curve, label=f"model {corner}", linewidth=1)
    resolution_axis.plot([charge * 1e12 for charge, _, _ in measured], [value for _, _, value in measured],
                         "ko", markersize=4, label="spectra, tt")
    resolution_axis.axhspan(*REFERENCE_FWHM_PCT, color="0.85", label="range-booster chip")
    resolution_axis.set_ylim(0, 0.5)
    resolution_axis.set_xlabel("event charge (pC)")
    resolution_axis.set_ylabel("FWHM (% of the charge)")
    resolution_axis.grid(alpha=0.3, which="both")
    resolution_axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / "spectra.png", dpi=80)

    lines = heading("Pulse-height spectra", "make spectra") + [
        "The figures come from the channel model with its tt fit from the `model` bench (block benches",
        "of the schematic blocks and the extracted CSP core). Each line holds "
        f"{EVENTS} events (seed {SEED}).",
        "Each event is a sampled TAC waveform whose flat top carries a draw of the noise that averaging",
        "cannot remove (both reset sinks integrated over the reset, the kT/C of the TAC reset, the CSP's",
        "ENC) and, on every 10 ns sample, the white noise of the TAC output. The amplitude is read by",
        "flat-top averaging (python/heiboost/flattop.py) and divided by the fitted gain.",
        "",
        "The table gives each line's mean and its FWHM, beside the 0.13 to 0.43 % FWHM reported for the",
        "range-booster chip in *Experimental Performance of a Highly-Innovative Low-Noise Charge-Sensitive",
        "Preamplifier With Integrated Range-Booster*.",
        "",
        "===========  ==========  ==========  ====================",
        "Line (pC)    Mean (pC)   FWHM (%)    Model, analytic (%)",
        "===========  ==========  ==========  ====================",
    ]
    for charge, mean, fwhm_pct in measured:
        analytic = model.resolution_fwhm_pct(typical, charge)
        lines.append(f"{charge * 1e12:<11g}  {mean * 1e12:<10.4f}  {fwhm_pct:<10.4f}  {analytic:<.4f}")
    lines += ["===========  ==========  ==========  ====================", "",
              "The sinks' current noise below 1 Hz and the 1/f noise of the TAC amplifier are not included,",
              "and ngspice's .noise gives the spectra at the idle operating point of each block.", "",
              ".. image:: spectra.png", ""]
    (DOC / "spectra.rst").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


# ----------------------------------------------------------------------------
# Main curves: ENC against detector, reset width, residual, power-on
# ----------------------------------------------------------------------------
DETECTORS_PF = [0, 2, 4, 8, 12, 16]
RESIDUALS = np.linspace(0, 0.56e-12, 8)


def transistor_runs(folder):
    """Points the benches of the typical corner at the header and cells of the tt fit."""
    run = Path(folder).resolve() / "tt" / "spec" / "model" / "tt"
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise SystemExit(f"records: no {name} in {run}")
    os.environ["SIGNOFF_HEADER"] = str(run / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(run / "cells.spice")
    os.environ["SPICE_USERINIT_DIR"] = str(Path(folder).resolve() / "tt" / "spice")
    work = Path(folder).resolve() / "curves"
    work.mkdir(parents=True, exist_ok=True)
    return work


def enc_against_detector(work):
    deck = (ROOT / "benches" / "noise.sp").read_text()
    values = []
    for detector in DETECTORS_PF:
        name = f"noise_{detector}pf"
        text = re.sub(r"^cdet .*$", f"cdet   det    0      {max(detector, 1e-3)}p", deck, flags=re.M)
        (work / f"{name}.sp").write_text(text)
        _, folder = model_bench.run(name, work, source=work / f"{name}.sp")
        spectra = rawfile.read(folder / "noise_spectra.raw")[0]
        transfer = rawfile.read(folder / "transfer.raw")[0]
        output = next(v for k, v in transfer.items() if k.lower() in ("v(csp_out)", "csp_out"))
        values.append(enc.enc_electrons(np.real(spectra["frequency"]), np.real(spectra["onoise_spectrum"]),
                                        np.real(transfer["frequency"]), output, 1e-6))
    return np.array(values)


def curves(folder):
    fits = parameters(folder)
    work = transistor_runs(folder)
    plt = pyplot()

    # ENC against detector capacitance, tt, from .noise
    enc_values = enc_against_detector(work)
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    axes[0].plot(DETECTORS_PF, enc_values, "o-")
    axes[0].axhline(250, color="0.6", linestyle="--", linewidth=1)
    axes[0].set_xlabel("detector capacitance (pF)")
    axes[0].set_ylabel("ENC (e rms), CR-(RC)^4, 1 us")
    axes[0].set_title("ENC, tt, .noise", fontsize=9)

    # reset width and residual from the model
    charges = np.linspace(2e-12, 20e-12, 37)
    for corner, fit in fits.items():
        widths = [model.reset(fit, charge)[1] * 1e6 for charge in charges]
        axes[1].plot(charges * 1e12, widths, label=corner, linewidth=1)
        reference = model.amplitude(fit, model.RESIDUAL_EVENT)
        change = [100 * (model.amplitude(fit, model.RESIDUAL_EVENT, q) / reference - 1) for q in RESIDUALS]
        axes[2].plot(RESIDUALS * 1e12, change, label=corner, linewidth=1)
    axes[1].set_xlabel("event charge (pC)")
    axes[1].set_ylabel("reset width (us)")
    axes[1].set_title("reset width, model", fontsize=9)
    axes[2].set_xlabel("residual charge on C_F (pC)")
    axes[2].set_ylabel("3 pC amplitude change (%)")
    axes[2].set_title("residual rejection, model", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7)
    axes[2].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "curves.png", dpi=80)

    # power-on waveform, tt, transistors
    _, startup = model_bench.run("startup", work)
    data = model_bench.table(startup / "startup_wave.txt", 6)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    labels = ["CSP_OUT", "SAT", "PON", "TAC_RST", "TAC_OUT"]
    for column, label in enumerate(labels, start=1):
        axis.plot(data[:, 0] * 1e6, data[:, column], label=label, linewidth=1)
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("V")
    axis.set_title("power-on from 0 V, then 10 pC at 100 us, tt, schematic and extracted core", fontsize=9)
    axis.legend(fontsize=7, ncol=5, loc="upper center")
    axis.set_ylim(-0.2, 4.2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "power_on.png", dpi=80)

    lines = heading("Main curves", "make curves") + [
        "The ENC comes from .noise of the noise bench at tt (schematic blocks and extracted CSP core)",
        "with the detector capacitance changed, the reset width and the residual rejection from the",
        "channel model fitted at each corner, and the power-on waveform from the startup bench at tt.",
        "",
        "The table gives the ENC against the detector capacitance.",
        "",
        "=============  ===========",
        "Detector (pF)  ENC (e rms)",
        "=============  ===========",
    ]
    lines += [f"{detector:<13}  {value:.1f}" for detector, value in zip(DETECTORS_PF, enc_values)]
    lines += ["=============  ===========", "", ".. image:: curves.png", "", ".. image:: power_on.png", ""]
    (DOC / "curves.rst").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


def main(arguments):
    commands = {"linearity": linearity, "spectra": spectra, "curves": curves}
    if len(arguments) not in (2, 3) or arguments[0] not in commands:
        print(__doc__, file=sys.stderr)
        return 2
    if len(arguments) == 3:
        COMMAND["name"] = arguments[2]
    return commands[arguments[0]](arguments[1])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
