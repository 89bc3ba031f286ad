# ============================================================================
# test_model.py  Channel model and its bench against known answers
# ============================================================================
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from heiboost import flattop, model, model_bench  # noqa: E402

C_F = 1e-12
C_TAC = 10e-12
C_IN = 7e-12
I_RESET = 2e-6


def ideal(**changes):
    """Twin sinks with no output conductance, C_LPF = C_F, no pedestal."""
    voltage = np.linspace(0.3, 4.2, 79)
    values = dict(
        corner="tt", temperature=27.0,
        c_f=C_F, c_in=C_IN, q_sat=2e-12,
        sink_voltage=voltage.tolist(), sink_current=np.full_like(voltage, I_RESET).tolist(),
        v_in_idle=0.66, i_reset=I_RESET, q_edges=0.0,
        release_slopes=[2e6, 1.5e6], release_levels=[0.0, 0.0], tail_charge=0.0, csp_lag=0.0,
        tac_gain=1 / C_TAC, tac_baseline=-C_F / C_TAC, tac_pedestal=0.0, c_tac=C_TAC,
        enc_e=120.0, noise_frequency=np.logspace(0, 8, 161).tolist(),
        sink_in_noise=np.full(161, 1e-12).tolist(), sink_tac_noise=np.full(161, 1e-12).tolist(),
        tac_white_noise=1e-7,
    )
    values.update(changes)
    return model.Parameters(**values)


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
def test_ideal_channel_reads_charge_over_c_tac():
    parameters = ideal()
    assert model.amplitude(parameters, 10e-12) == pytest.approx(1.0, rel=1e-9)
    assert model.amplitude(parameters, 2e-12) == pytest.approx(0.2, rel=1e-9)
    gain, inl_pct, _, _ = model.line_fit(parameters)
    assert gain == pytest.approx(0.1, rel=1e-9)
    assert inl_pct == pytest.approx(0.0, abs=1e-9)
    assert model.residual_change_pct(parameters) == pytest.approx(0.0, abs=1e-9)


def test_twice_the_gain_doubles_the_amplitude():
    parameters = ideal(tac_gain=2 / C_TAC, tac_baseline=-2 * C_F / C_TAC)
    assert model.amplitude(parameters, 10e-12) == pytest.approx(2.0, rel=1e-9)


def test_reset_width_is_charge_over_current():
    _, width, difference = model.reset(ideal(), 10e-12)
    assert width == pytest.approx(5e-6, rel=1e-9)
    assert difference == 0.0


def test_small_memory_capacitor_leaves_residual_error_of_known_size_and_sign():
    # C_LPF 10 % small: 3 pC read as 3 pC + 0.1*q0, so 0.56 pC moves it by 1.867 %
    parameters = ideal(tac_baseline=-0.9 * C_F / C_TAC)
    assert model.residual_change_pct(parameters) == pytest.approx(100 * 0.1 * 0.56 / (3 + 0.028), rel=1e-6)
    assert model.amplitude(parameters, 3e-12, 0.56e-12) > model.amplitude(parameters, 3e-12, 0.0)
    larger = ideal(tac_baseline=-1.1 * C_F / C_TAC)
    assert model.amplitude(larger, 3e-12, 0.56e-12) < model.amplitude(larger, 3e-12, 0.0)


def test_output_conductance_removes_known_excess():
    # I = I0*(1 + k*(V - V_idle)) gives an excess of Q - (C/k)*ln(1 + k*Q/C) for k in 1/V
    slope = 0.01
    voltage = np.linspace(0.3, 4.2, 391)
    current = I_RESET * (1 + slope * (voltage - 0.66))
    parameters = ideal(sink_voltage=voltage.tolist(), sink_current=current.tolist())
    on_input = 15e-12
    expected = on_input - (C_IN / slope) * math.log(1 + slope * on_input / C_IN)
    assert model.input_phase_excess(parameters, on_input) == pytest.approx(expected, rel=1e-3)
    assert model.input_phase_excess(parameters, -1e-12) == 0.0

    # the TAC sink does not see the excess, so the amplitude reads low
    charge = 15e-12 + parameters.q_sat
    assert model.amplitude(parameters, charge) == pytest.approx((charge - expected) / C_TAC, rel=1e-6)


def test_input_above_the_sweep_fails():
    with pytest.raises(ValueError):
        model.amplitude(ideal(c_in=0.5e-12), 20e-12)


def test_landing_follows_release_slope_tail_and_lag():
    parameters = ideal(release_levels=[-0.030, -0.020], tail_charge=2e-15, csp_lag=10e-9)
    # slope 2 V/us: release -30 mV, tail +2 mV, lag +20 mV
    assert model.landing(parameters) == pytest.approx(-0.008, abs=1e-9)
    reversed_order = ideal(release_slopes=[1.5e6, 2e6], release_levels=[-0.020, -0.030],
                           tail_charge=2e-15, csp_lag=10e-9)
    assert model.landing(reversed_order) == pytest.approx(-0.008, abs=1e-9)


# ----------------------------------------------------------------------------
# INL and spread
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("where", [0, 2, 4])
@pytest.mark.parametrize("sign", [1, -1])
def test_inl_finds_one_bent_point_wherever_it_is(where, sign):
    charges = np.linspace(2e-12, 20e-12, 5)
    values = 0.1e12 * charges
    values[where] += sign * 1e-3
    slope, inl_pct, deviation = model.inl(charges, values)
    # the least-squares line takes a fifth of the bump, the rest shows, in % of 2 V
    centred = np.zeros(5)
    centred[where] = sign * 1e-3
    design = np.column_stack([charges, np.ones(5)])
    rest = centred - design @ np.linalg.lstsq(design, centred, rcond=None)[0]
    assert inl_pct == pytest.approx(100 * np.max(np.abs(rest)) / (slope * 20e-12), rel=1e-9)
    assert abs(deviation[where]) == pytest.approx(np.max(np.abs(deviation)), rel=1e-9)
    assert np.sign(deviation[where]) == sign


def test_inl_rejects_garbled_input():
    charges = np.linspace(2e-12, 20e-12, 5)
    with pytest.raises(ValueError):
        model.inl(charges, np.array([0.2, 0.6, np.nan, 1.5, 2.0]))
    with pytest.raises(ValueError):
        model.inl(charges, np.array([0.2, 0.6, 1.0]))
    with pytest.raises(ValueError):
        model.inl(charges, -0.1e12 * charges)


@pytest.mark.parametrize("values", [[1.0, 1.01, 1.02], [1.02, 1.01, 1.0], [1.01, 1.02, 1.0]])
def test_spread_in_any_order(values):
    assert model.spread_pct(values) == pytest.approx(100 * 0.02 / 1.01, rel=1e-9)


def test_spread_rejects_garbled_input():
    for values in ([1.0], [1.0, np.nan], [-1.0, -1.1]):
        with pytest.raises(ValueError):
            model.spread_pct(values)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_white_current_over_a_window():
    # integral of white noise over T: variance S*T/2 for a one-sided density S
    frequency = np.logspace(0, 10, 4001)
    density = np.full_like(frequency, 1e-12)
    width = 5e-6
    assert model.integrated_charge_noise(frequency, density, width) == pytest.approx(
        1e-12 * math.sqrt(width / 2), rel=2e-2)
    doubled = model.integrated_charge_noise(frequency, 2 * density, width)
    assert doubled == pytest.approx(2 * model.integrated_charge_noise(frequency, density, width), rel=1e-9)


def test_amplitude_noise_adds_in_quadrature():
    sources = model.amplitude_noise(ideal(), 10e-12)
    parts = [value for name, value in sources.items() if name != "total"]
    assert sources["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-12)
    assert sources["tac_reset"] == pytest.approx(math.sqrt(model.BOLTZMANN * 300.15 / C_TAC), rel=1e-9)


# ----------------------------------------------------------------------------
# Sampled events read back by flat-top averaging
# ----------------------------------------------------------------------------
def test_noiseless_events_read_back_their_amplitude():
    parameters = ideal(sink_in_noise=[0.0] * 161, sink_tac_noise=[0.0] * 161, enc_e=0.0,
                       tac_white_noise=0.0, temperature=-273.15)
    rng = np.random.default_rng(1)
    time, tac, ft_valid, sat = model.event_waveforms(parameters, 5e-12, 3, rng)
    heights = flattop.amplitudes(time, tac, ft_valid, sat)
    assert heights == pytest.approx([0.5, 0.5, 0.5], rel=1e-9)


# ----------------------------------------------------------------------------
# Parameter file and bench decks
# ----------------------------------------------------------------------------
def test_parameters_survive_a_file(tmp_path):
    parameters = ideal()
    model.save(parameters, tmp_path / "model.json")
    assert dataclasses.asdict(model.load(tmp_path / "model.json")) == dataclasses.asdict(parameters)


def test_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "model.json").write_text('{"corner": "tt"}')
    with pytest.raises(TypeError):
        model.load(tmp_path / "model.json")


def test_channel_deck_drops_the_listed_cells_and_keeps_the_rest():
    assert (ROOT / "build" / "channel.spice").is_file(), "make netlist writes build/channel.spice"
    lines = model_bench.body("benches/channel.sp")
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert not any(f"design/{cell}.spice" in line for line in includes for cell in model_bench.CELLS)
    assert any(line.endswith("design/csp.spice") for line in includes)
    assert any(line.startswith(".subckt channel ") for line in lines)
    assert any(line.startswith("xchan ") for line in lines)


def test_missing_figures_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"tac_10pc_v": 1.0}, "tac_10pc_v", "error_pct")
    text = "tac_10pc_v = 0.99943\nflat_top = \nnoise = 1.2e-3\n"
    figures = {key: float(value) for key, value in model_bench.FIGURE.findall(text)}
    assert figures == {"tac_10pc_v": 0.99943, "noise": 1.2e-3}
    assert model_bench.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 2e-10")
    assert model_bench.FAILURE.search("run simulation(s) aborted")
    assert not model_bench.FAILURE.search("Note: Starting dynamic gmin stepping")
