# ============================================================================
# model.py  Channel model of TAC amplitude, errors and noise
# ============================================================================
"""Behavioural model of the channel, with parameters from block benches.

The TAC sink is the input sink's twin, so the flat top above the reset level
follows the charge that the input sink removes,

    V_TAC = alpha*(Q_RM - dq_IN) + beta*(V1 - V0) + gamma
    Q_RM  = Q + C_F*(V1 - V0)

with alpha about 1/C_TAC, beta about -C_LPF/C_TAC and gamma the pedestal of
the reset edges and the transfer. dq_IN is the extra charge that the input
sink removes while IN sits above its idle level (its output conductance),
which the TAC sink does not see, and V1 - V0 is the landing against the
level before the event. With alpha*C_F = -beta the landing and any residual
charge cancel. The reset width is

    T = (Q_RM - q_edges)/I_RESET - dq_IN/I_IDLE
"""

import json
import math
from dataclasses import asdict, dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
FWHM_PER_SIGMA = 2 * math.sqrt(2 * math.log(2))

FULL_SCALE = 20e-12
LINEARITY_CHARGES = np.linspace(2e-12, 20e-12, 5)
RESIDUAL_EVENT = 3e-12
RESIDUAL_CHARGES = np.linspace(0, 0.56e-12, 5)
AGREEMENT_CHARGE = 10e-12


@dataclass
class Parameters:
    corner: str
    temperature: float          # C

    # input node and input sink
    c_f: float                  # F, feedback capacitor
    c_in: float                 # F, IN with the CSP saturated, detector included
    q_sat: float                # C, charge on C_F at the output floor
    sink_voltage: list          # V, input sink drain
    sink_current: list          # A, DC current of the input sink there
    v_in_idle: float            # V
    i_reset: float              # A, input sink charge per second of RST
    q_edges: float              # C, input sink charge at zero RST width

    # release
    release_slopes: list        # V/s, rise of OUT in the reset bench
    release_levels: list        # V, OUT against V_Q where the sink is half off
    tail_charge: float          # C, input sink charge after it is half off
    csp_lag: float              # s, closed-loop time constant of the CSP

    # TAC path
    tac_gain: float             # alpha, V/C of input sink charge
    tac_baseline: float         # beta, V/V
    tac_pedestal: float         # gamma, V
    c_tac: float                # F, from alpha and the ratio of the sink currents

    # noise
    enc_e: float                # CSP ENC, 4 pF, CR-(RC)^4, 1 us
    noise_frequency: list       # Hz
    sink_in_noise: list         # A/sqrt(Hz), input sink at idle
    sink_tac_noise: list        # A/sqrt(Hz), TAC sink
    tac_white_noise: float      # V/sqrt(Hz), TAC output


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(asdict(parameters), handle, indent=1)


def load(path):
    with open(path) as handle:
        return Parameters(**json.load(handle))


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
def sink_current(parameters, voltage):
    voltage_grid = np.asarray(parameters.sink_voltage)
    if np.any(voltage > voltage_grid[-1]):
        raise ValueError(f"IN reaches {np.max(voltage):.2f} V, above the swept {voltage_grid[-1]:.2f} V")
    return np.interp(voltage, voltage_grid, np.asarray(parameters.sink_current))


def input_phase_excess(parameters, charge_on_input):
    """Charge that the input sink removes above its idle current while IN discharges."""
    if charge_on_input <= 0:
        return 0.0
    charge = np.linspace(0, charge_on_input, 401)
    voltage = parameters.v_in_idle + charge / parameters.c_in
    idle = sink_current(parameters, np.array([parameters.v_in_idle]))[0]
    time_taken = np.trapezoid(1 / sink_current(parameters, voltage), charge)
    return charge_on_input - idle * time_taken


def landing(parameters):
    """OUT after the reset against V_Q, V1 - V_Q.

    OUT lags the charge on C_F by the CSP's closed-loop time constant, so once
    the sink stops it still rises by the reset slope times that lag.
    """
    slope = parameters.i_reset / parameters.c_f
    slopes = np.asarray(parameters.release_slopes)
    levels = np.asarray(parameters.release_levels)
    release = np.polyval(np.polyfit(slopes, levels, 1), slope)
    return release + parameters.tail_charge / parameters.c_f + slope * parameters.csp_lag


def reset(parameters, charge, residual=0.0):
    """Charge seen by the TAC sink, RST width and V1 - V0 for one event."""
    difference = landing(parameters) + residual / parameters.c_f
    removed = charge + parameters.c_f * difference
    excess = input_phase_excess(parameters, charge - (parameters.q_sat - residual))
    idle = sink_current(parameters, np.array([parameters.v_in_idle]))[0]
    width = (removed - parameters.q_edges) / parameters.i_reset - excess / idle
    return removed - excess, width, difference


def amplitude(parameters, charge, residual=0.0):
    """TAC flat top above its reset level, V."""
    seen, _, difference = reset(parameters, charge, residual)
    return (parameters.tac_gain * seen + parameters.tac_baseline * difference
            + parameters.tac_pedestal)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def inl(charges, values):
    """Gain in V/C, INL in % of the 20 pC full scale, and the deviations in V."""
    charges = np.asarray(charges, dtype=float)
    values = np.asarray(values, dtype=float)
    if charges.shape != values.shape or charges.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError("INL needs three or more finite amplitudes, one for each charge")
    slope, intercept = np.polyfit(charges, values, 1)
    if not slope > 0:
        raise ValueError("the amplitudes do not rise with the charge")
    deviation = values - (slope * charges + intercept)
    return slope, 100 * np.max(np.abs(deviation)) / (slope * FULL_SCALE), deviation


def spread_pct(values):
    """(max - min)/mean in %."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or not values.mean() > 0:
        raise ValueError("a spread needs two or more finite, positive amplitudes")
    return 100 * (values.max() - values.min()) / values.mean()


def line_fit(parameters, charges=LINEARITY_CHARGES):
    """Gain in V/pC, INL in %, the amplitudes and their deviations from the line."""
    values = np.array([amplitude(parameters, charge) for charge in charges])
    slope, inl_pct, deviation = inl(charges, values)
    return slope * 1e-12, inl_pct, values, deviation


def residual_change_pct(parameters, charge=RESIDUAL_EVENT, residuals=RESIDUAL_CHARGES):
    return spread_pct([amplitude(parameters, charge, residual) for residual in residuals])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def integrated_charge_noise(frequency, density, width):
    """RMS of a current noise integrated over a window of this width, C."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    window = np.sin(np.pi * frequency * width) / (np.pi * frequency)
    return math.sqrt(np.trapezoid(density ** 2 * window ** 2, frequency))


def amplitude_noise(parameters, charge):
    """RMS noise of the flat top that averaging cannot remove, V, by source."""
    _, width, _ = reset(parameters, charge)
    gain = parameters.tac_gain
    sources = {
        "input_sink": gain * integrated_charge_noise(parameters.noise_frequency, parameters.sink_in_noise, width),
        "tac_sink": integrated_charge_noise(parameters.noise_frequency, parameters.sink_tac_noise, width)
        / parameters.c_tac,
        "tac_reset": math.sqrt(BOLTZMANN * (parameters.temperature + 273.15) / parameters.c_tac),
        "csp": gain * parameters.enc_e * ELECTRON,
    }
    sources["total"] = math.sqrt(sum(value ** 2 for value in sources.values()))
    return sources


def resolution_fwhm_pct(parameters, charge, window=1.5e-6):
    """FWHM of the amplitude in % of itself, with the white TAC noise averaged over a window."""
    averaged = parameters.tac_white_noise * math.sqrt(1 / (2 * window) + 1 / (2 * 0.25e-6))
    sigma = math.hypot(amplitude_noise(parameters, charge)["total"], averaged)
    return 100 * FWHM_PER_SIGMA * sigma / amplitude(parameters, charge)


# ----------------------------------------------------------------------------
# Sampled events for the spectra
# ----------------------------------------------------------------------------
def event_waveforms(parameters, charge, count, rng, step=10e-9, logic_high=3.3):
    """Sampled TAC_OUT, FT_VALID and SAT of `count` events in one trace.

    Each event holds 1 us of reset level, the ramp, 0.8 us of transfer and a
    3 us flat top. The flat top carries the event's own noise draw, and every
    sample the white noise of the TAC output at this sample step.
    """
    _, width, _ = reset(parameters, charge)
    mean = amplitude(parameters, charge)
    sigma_event = amplitude_noise(parameters, charge)["total"]
    sigma_sample = parameters.tac_white_noise / math.sqrt(2 * step)

    idle, transfer, flat, after = 1e-6, 0.8e-6, 3e-6, 0.5e-6
    length = idle + width + transfer + flat + after
    samples = int(round(length / step))
    local = np.arange(samples) * step
    sat_one = ((local >= idle) & (local < idle + width)).astype(float) * logic_high
    ft_start = idle + width + transfer
    ft_one = ((local >= ft_start) & (local < ft_start + flat)).astype(float) * logic_high
    ramp = np.clip((local - idle) / width, 0, 1)

    level = 0.3
    tac, ft_valid, sat = [], [], []
    for draw in rng.normal(0, sigma_event, count):
        top = mean + draw
        shape = level + top * ramp
        tac.append(shape + rng.normal(0, sigma_sample, samples))
        ft_valid.append(ft_one)
        sat.append(sat_one)
    time = np.arange(samples * count) * step
    return time, np.concatenate(tac), np.concatenate(ft_valid), np.concatenate(sat)
