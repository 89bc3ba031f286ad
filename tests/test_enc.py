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

from heiboost import enc, enc_post, rawfile  # noqa: E402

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


# ============================================================================
# Known answers of the shaper
# ============================================================================
@pytest.mark.parametrize("order, peak", [(1, math.exp(-1)), (2, 2 * math.exp(-2)), (4, 256 * math.exp(-4) / 24)])
def test_peak_of_each_order(order, peak):
    # n^n e^-n / n! over C_F
    frequency = grid()
    assert enc.shaped_peak(frequency, integrator(frequency), TAU, order) * C_F == pytest.approx(peak, rel=5e-3)


def test_peak_with_an_amplifier_pole_at_the_shaping_time():
    # one more RC of tau: 5^5 e^-5 / 5! over C_F
    frequency = grid()
    transfer = integrator(frequency) / (1 + 2j * np.pi * frequency * TAU)
    assert enc.shaped_peak(frequency, transfer, TAU) * C_F == pytest.approx(3125 * math.exp(-5) / 120, rel=5e-3)


def test_white_noise_of_cr_rc():
    # integral of x^2/(1 + x^2)^2 is pi/4, so the power is 1/(8 tau) for 1 V/sqrt(Hz)
    frequency = grid()
    noise = enc.shaped_noise_rms(frequency, np.ones_like(frequency), TAU, order=1)
    assert noise == pytest.approx(math.sqrt(1 / (8 * TAU)), rel=1e-3)


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6, 2e-6])
def test_flicker_noise_does_not_depend_on_tau(tau):
    # density^2 = K/f: the integral of x/(1 + x^2)^5 is 1/8
    frequency = grid()
    noise = enc.shaped_noise_rms(frequency, np.sqrt(1e-12 / frequency), tau)
    assert noise == pytest.approx(math.sqrt(1e-12 / 8), rel=2e-3)


def test_white_noise_enc_falls_with_the_square_root_of_tau():
    frequency = grid()
    density = np.full_like(frequency, 1e-6)
    short = enc.enc_electrons(frequency, density, frequency, integrator(frequency), TAU)
    long = enc.enc_electrons(frequency, density, frequency, integrator(frequency), 2 * TAU)
    assert short / long == pytest.approx(math.sqrt(2), rel=1e-3)


# ============================================================================
# Garbled spectra
# ============================================================================
@pytest.mark.parametrize("value", [np.nan, np.inf, 0.0])
def test_undefined_or_zero_transfer_fails(value):
    frequency = grid()
    transfer = integrator(frequency)
    transfer[300] = value
    with pytest.raises(ValueError):
        enc.shaped_peak(frequency, transfer, TAU)
    with pytest.raises(ValueError):
        enc.enc_electrons(frequency, np.full_like(frequency, 1e-6), frequency, transfer, TAU)


def test_undefined_frequency_fails():
    frequency = grid()
    garbled = frequency.copy()
    garbled[300] = np.nan
    with pytest.raises(ValueError):
        enc.shaped_noise_rms(garbled, np.full_like(frequency, 1e-6), TAU)
    with pytest.raises(ValueError):
        enc.shaped_peak(garbled, integrator(frequency), TAU)


def test_unequal_lengths_fail():
    frequency = grid()
    density = np.full_like(frequency, 1e-6)
    with pytest.raises(ValueError):
        enc.shaped_noise_rms(frequency, density[:-1], TAU)
    with pytest.raises(ValueError):
        enc.shaped_peak(frequency[:-1], integrator(frequency), TAU)
    with pytest.raises(ValueError):
        enc.enc_electrons(frequency, density, frequency[1:], integrator(frequency), TAU)


@pytest.mark.parametrize("size", [0, 9])
def test_short_or_empty_spectrum_fails(size):
    frequency = grid()[:size]
    with pytest.raises(ValueError):
        enc.shaped_noise_rms(frequency, np.full_like(frequency, 1e-6), TAU)
    with pytest.raises(ValueError):
        enc.shaped_peak(frequency, integrator(frequency), TAU)


def test_frequency_grid_not_rising_fails():
    frequency = grid()
    swapped = frequency.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(ValueError):
        enc.shaped_peak(swapped, integrator(frequency), TAU)
    with pytest.raises(ValueError):
        enc.shaped_noise_rms(np.concatenate(([0.0], frequency[1:])), np.full_like(frequency, 1e-6), TAU)


# ============================================================================
# Device groups and the post-processing
# ============================================================================
def test_first_matching_group_wins():
    assert enc_post.group_of("onoise_n.xchan.xcsp.xcore.xm1.nsg13_hv_pmos") == "input_pair"
    assert enc_post.group_of("onoise_n.xchan.xcsp.xcore.xm10.nsg13_hv_pmos") == "cascodes_load"
    assert enc_post.group_of("onoise_n.xchan.xcsp.xcore.xm12.nsg13_hv_pmos") == "amplifier_bias"
    assert enc_post.group_of("onoise_n.xchan.xcsp.xcore.xs1.nsg13_hv_nmos") == "reset_sinks"
    assert enc_post.group_of("onoise_n.xchan.xcsp.xmf.nsg13_hv_pmos") == "feedback"
    assert enc_post.group_of("onoise_n.xchan.xcsp.xmclamp.nsg13_hv_nmos") == "input_clamp"
    assert enc_post.group_of("onoise_n.xchan.xbias.xmr1.nsg13_hv_pmos") == "reference_filter"
    assert enc_post.group_of("onoise_n.xchan.xbias.xmbyp.nsg13_hv_nmos") == "bias"
    assert enc_post.group_of("onoise_rdet") == "detector_series"
    assert enc_post.group_of("onoise_n.xchan.xtac.xm1.nsg13_hv_nmos") == "other_blocks"


PAIR = "onoise_n.xchan.xcsp.xcore.xm1.nsg13_hv_pmos"
TEST = "onoise_rtest"


def write_bench(folder, columns, transfer=integrator, frequency=None):
    """Noise and transfer raw files, columns as name -> density in V/sqrt(Hz)."""
    frequency = grid() if frequency is None else frequency
    densities = {name: np.broadcast_to(value, frequency.shape) for name, value in columns.items()}
    write_raw(folder / "noise_spectra.raw", ["frequency", "inoise_spectrum", *densities],
              [[f, 0.0, *row] for f, *row in zip(frequency, *densities.values())])
    write_raw(folder / "transfer.raw", ["frequency", "v(csp_out)"],
              [[complex(f, 0), h] for f, h in zip(frequency, transfer(frequency))], complex_values=True)


def figures_of(folder):
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("pair, test", [(0.6e-6, 0.8e-6), (0.8e-6, 0.6e-6)])
def test_groups_take_their_own_devices(tmp_path, pair, test):
    total = math.hypot(pair, test)
    write_bench(tmp_path, {"onoise_spectrum": total, PAIR: pair, PAIR + "_flicker": pair / 2, TEST: test})
    figures = figures_of(tmp_path)
    assert figures["enc_e"] == pytest.approx(total * 1e6 * 3157, rel=0.01)
    assert figures["enc_input_pair_e"] == pytest.approx(pair * 1e6 * 3157, rel=0.01)
    assert figures["enc_test_hold_e"] == pytest.approx(test * 1e6 * 3157, rel=0.01)
    assert figures["enc_bias_e"] == 0


def test_order_of_the_columns_does_not_matter(tmp_path):
    columns = {"onoise_spectrum": 1e-6, PAIR: 0.6e-6, PAIR + "_flicker": 0.3e-6, TEST: 0.8e-6}
    write_bench(tmp_path, columns)
    forward = figures_of(tmp_path)
    write_bench(tmp_path, dict(reversed(list(columns.items()))))
    assert figures_of(tmp_path) == forward


def test_inverting_transfer_gives_the_same_enc(tmp_path):
    columns = {"onoise_spectrum": 1e-6, PAIR: 0.6e-6, TEST: 0.8e-6}
    write_bench(tmp_path, columns)
    forward = figures_of(tmp_path)
    write_bench(tmp_path, columns, transfer=lambda frequency: -integrator(frequency))
    assert figures_of(tmp_path) == forward


def test_groups_that_do_not_add_up_fail(tmp_path):
    write_bench(tmp_path, {"onoise_spectrum": 2e-6, PAIR: 0.6e-6, TEST: 0.8e-6})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "add to" in result.stderr


@pytest.mark.parametrize("missing", ["noise_spectra.raw", "transfer.raw"])
def test_post_fails_on_one_missing_file(tmp_path, missing):
    write_bench(tmp_path, {"onoise_spectrum": 1e-6, PAIR: 0.6e-6, TEST: 0.8e-6})
    (tmp_path / missing).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "enc_e" not in result.stdout


@pytest.mark.parametrize("cut", ["noise_spectra.raw", "transfer.raw"])
def test_post_fails_on_a_truncated_file(tmp_path, cut):
    write_bench(tmp_path, {"onoise_spectrum": 1e-6, PAIR: 0.6e-6, TEST: 0.8e-6})
    path = tmp_path / cut
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cut short" in result.stderr or "unreadable value" in result.stderr
    assert "enc_e" not in result.stdout


@pytest.mark.parametrize("column", ["onoise_spectrum", PAIR, "transfer"])
def test_post_fails_on_nan_in_a_spectrum(tmp_path, column):
    def garbled(frequency):
        values = np.full_like(frequency, 1e-6)
        values[300] = np.nan
        return values

    columns = {"onoise_spectrum": 1e-6, PAIR: 0.6e-6, TEST: 0.8e-6}
    if column == "transfer":
        write_bench(tmp_path, columns, transfer=lambda frequency: integrator(frequency) * garbled(frequency) * 1e6)
    else:
        columns[column] = garbled(grid())
        write_bench(tmp_path, columns)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ValueError" in result.stderr or "negative or undefined" in result.stderr
    assert "enc_e" not in result.stdout


def test_post_fails_on_negative_contribution(tmp_path):
    write_bench(tmp_path, {"onoise_spectrum": 1e-6, PAIR: -0.6e-6, TEST: 0.8e-6})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "negative or undefined" in result.stderr


def test_post_fails_without_the_output_node(tmp_path):
    write_bench(tmp_path, {"onoise_spectrum": 1e-6, PAIR: 0.6e-6, TEST: 0.8e-6})
    text = (tmp_path / "transfer.raw").read_text().replace("v(csp_out)", "v(tac_out)")
    (tmp_path / "transfer.raw").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(csp_out)" in result.stderr


# ============================================================================
# Raw file reader
# ============================================================================
def test_raw_reader_returns_every_plot_in_order(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, ["frequency", "a"], [[1.0, 2.0], [2.0, 3.0]])
    first = path.read_text()
    write_raw(path, ["frequency", "b"], [[5.0, 7.0]])
    path.write_text(first + path.read_text())
    plots = rawfile.read(path)
    assert [list(plot) for plot in plots] == [["frequency", "a"], ["frequency", "b"]]
    assert list(plots[0]["a"]) == [2.0, 3.0]
    assert list(plots[1]["b"]) == [7.0]


def test_raw_reader_keeps_complex_parts(tmp_path):
    path = tmp_path / "complex.raw"
    write_raw(path, ["frequency", "v(out)"], [[complex(1, 0), complex(3, -4)]], complex_values=True)
    assert rawfile.read(path)[0]["v(out)"][0] == complex(3, -4)


@pytest.mark.parametrize("garble", [
    ("No. Points: 2", "No. Points: two"),
    ("No. Variables: 2", "Number of variables: 2"),
    ("Values:", "Binary:"),
    ("3.000000000e+00", "3.0e+0x"),
    ("\t1\tx\tvoltage", "\t1"),
])
def test_raw_reader_rejects_garbled_files(tmp_path, garble):
    path = tmp_path / "garbled.raw"
    write_raw(path, ["frequency", "x"], [[1.0, 2.0], [2.0, 3.0]])
    text = path.read_text()
    assert garble[0] in text
    path.write_text(text.replace(garble[0], garble[1]))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_raw_reader_rejects_real_values_in_a_complex_file(tmp_path):
    path = tmp_path / "complex.raw"
    write_raw(path, ["frequency", "v(out)"], [[1.0, 3.0]])
    path.write_text(path.read_text().replace("Flags: real", "Flags: complex"))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_raw_reader_rejects_an_empty_file(tmp_path, text):
    path = tmp_path / "empty.raw"
    path.write_text(text)
    with pytest.raises(rawfile.RawFileError, match="no plot"):
        rawfile.read(path)


def test_raw_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such file"):
        rawfile.read(tmp_path / "absent.raw")
