# ============================================================================
# test_enc.py  ENC integration against known answers
# ============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from heiboost import enc, rawfile  # noqa: E402

TAU = 1e-6
C_F = 1e-12


def integrator(frequency):
    return 1 / (2j * np.pi * frequency * C_F)


def grid():
    return np.logspace(2, 9, 701)


def test_white_noise_on_an_ideal_integrator():
    # shaped power of white noise: (I4 - I5)/(2 pi tau), I4 - I5 = (pi/2)(15/48 - 105/384)
    frequency = grid()
    density = np.full_like(frequency, 1e-6)
    noise = enc.shaped_noise_rms(frequency, density, TAU)
    expected_noise = 1e-6 * math.sqrt((math.pi / 2) * (15 / 48 - 105 / 384) / (2 * math.pi * TAU))
    assert noise == pytest.approx(expected_noise, rel=1e-3)

    # CR-(RC)^4 peak of a unit charge step: 4^4 e^-4 / 4! over C_F
    peak = enc.shaped_peak(frequency, integrator(frequency), TAU)
    assert peak == pytest.approx(256 * math.exp(-4) / 24 / C_F, rel=5e-3)

    value = enc.enc_electrons(frequency, density, frequency, integrator(frequency), TAU)
    assert value == pytest.approx(expected_noise / (0.195367 / C_F * enc.ELECTRON), rel=5e-3)


def test_enc_scales_with_noise_and_feedback_capacitance():
    frequency = grid()
    base = enc.enc_electrons(frequency, np.full_like(frequency, 1e-6), frequency, integrator(frequency), TAU)
    doubled = enc.enc_electrons(frequency, np.full_like(frequency, 2e-6), frequency, integrator(frequency), TAU)
    halved_gain = enc.enc_electrons(frequency, np.full_like(frequency, 1e-6), frequency, integrator(frequency) / 2, TAU)
    assert doubled == pytest.approx(2 * base, rel=1e-6)
    assert halved_gain == pytest.approx(2 * base, rel=1e-3)


def test_peak_does_not_depend_on_sign():
    frequency = grid()
    assert enc.shaped_peak(frequency, -integrator(frequency), TAU) == pytest.approx(
        enc.shaped_peak(frequency, integrator(frequency), TAU), rel=1e-9)


def test_negative_or_missing_noise_fails():
    frequency = grid()
    density = np.full_like(frequency, 1e-6)
    density[10] = -1e-9
    with pytest.raises(ValueError):
        enc.shaped_noise_rms(frequency, density, TAU)
    density[10] = np.nan
    with pytest.raises(ValueError):
        enc.shaped_noise_rms(frequency, density, TAU)
    with pytest.raises(ValueError):
        enc.shaped_noise_rms(frequency[::-1], density, TAU)


def write_raw(path, names, rows, complex_values=False):
    flags = "complex" if complex_values else "real"
    lines = ["Title: test", "Date: none", "Plotname: test", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        for index, value in enumerate(row):
            text = f"{value.real:.9e},{value.imag:.9e}" if complex_values else f"{value:.9e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "heiboost.enc_post"], env=environment, capture_output=True, text=True)


def test_post_prints_total_and_groups(tmp_path):
    frequency = grid()
    pair = np.full_like(frequency, 0.6e-6)
    other = np.full_like(frequency, 0.8e-6)
    total = np.sqrt(pair ** 2 + other ** 2)
    write_raw(tmp_path / "noise_spectra.raw",
              ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise_n.xchan.xcsp.xcore.xm1.nsg13_hv_pmos", "onoise_n.xchan.xcsp.xcore.xm1.nsg13_hv_pmos_flicker",
               "onoise_rtest"],
              [[f, 0.0, t, p, p, o] for f, t, p, o in zip(frequency, total, pair, other)])
    write_raw(tmp_path / "transfer.raw", ["frequency", "v(csp_out)"],
              [[complex(f, 0), h] for f, h in zip(frequency, integrator(frequency))], complex_values=True)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["enc_e"]) == pytest.approx(3157 * 1.0, rel=0.01)
    assert float(figures["enc_input_pair_e"]) == pytest.approx(0.6 * 3157, rel=0.01)
    assert float(figures["enc_test_hold_e"]) == pytest.approx(0.8 * 3157, rel=0.01)


def test_post_fails_on_missing_or_garbled_files(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "noise_spectra.raw").write_text("Title: cut\nNo. Variables: 2\nNo. Points: 5\nVariables:\n")
    (tmp_path / "transfer.raw").write_text("nothing here\n")
    assert run_post(tmp_path).returncode != 0


def test_raw_reader_rejects_short_file(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["frequency", "x"], [[1.0, 2.0], [2.0, 3.0]])
    text = [line for line in path.read_text().splitlines() if line.strip()]
    path.write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
