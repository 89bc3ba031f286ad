# ============================================================================
# enc.py  ENC of a charge amplifier behind a CR-(RC)^n shaper
# ============================================================================
"""Equivalent noise charge from an output noise spectrum and a charge transfer.

The output noise density S(f) and the transimpedance H(f) (output volts per
input ampere) are both taken through the shaper W(f) = s*tau/(1 + s*tau)^(n+1).
The signal is the peak of the shaped response to a unit charge, found by an
inverse Fourier transform, so a finite amplifier bandwidth is accounted for.
"""

import numpy as np

ELECTRON = 1.602176634e-19


def shaper(frequency, tau, order=4):
    """CR-(RC)^order with every time constant equal to tau."""
    s_tau = 2j * np.pi * np.asarray(frequency, dtype=float) * tau
    return s_tau / (1 + s_tau) ** (order + 1)


def shaped_noise_rms(frequency, density, tau, order=4):
    """RMS of the shaped noise, density in V/sqrt(Hz) on a rising frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    _check_grid(frequency, density)
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density has negative or undefined points")
    power = density ** 2 * np.abs(shaper(frequency, tau, order)) ** 2
    return float(np.sqrt(np.trapezoid(power, frequency)))


def shaped_peak(frequency, transfer, tau, order=4, span=40.0, points=2 ** 17):
    """Peak of the shaped response to one coulomb, transfer in V/A on a log grid.

    Below the first point the transfer is continued as an integrator (1/f),
    above the last point it is taken as zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    _check_grid(frequency, transfer)
    if not np.all(np.isfinite(transfer)) or np.any(transfer == 0):
        raise ValueError("transfer has zero or undefined points")
    step = 1.0 / (span * tau)
    grid = np.arange(points // 2 + 1) * step
    log_magnitude = np.interp(np.log(np.maximum(grid, frequency[0])), np.log(frequency),
                              np.log(np.abs(transfer)), right=-np.inf)
    phase = np.interp(np.log(np.maximum(grid, frequency[0])), np.log(frequency), np.unwrap(np.angle(transfer)))
    spectrum = np.exp(log_magnitude + 1j * phase)
    below = grid < frequency[0]
    with np.errstate(divide="ignore", over="ignore", invalid="ignore"):
        spectrum[below] = transfer[0] * frequency[0] / grid[below]
    with np.errstate(invalid="ignore", divide="ignore"):
        shaped = spectrum * shaper(grid, tau, order)
    # at zero frequency the integrator times s*tau has the finite limit H(f0)*f0*2j*pi*tau
    shaped[0] = transfer[0] * frequency[0] * 2j * np.pi * tau
    response = np.fft.irfft(shaped, n=points) * points * step
    return float(np.max(np.abs(response)))


def enc_electrons(frequency, density, transfer_frequency, transfer, tau, order=4):
    """ENC in electrons rms."""
    noise = shaped_noise_rms(frequency, density, tau, order)
    peak = shaped_peak(transfer_frequency, transfer, tau, order)
    return noise / (peak * ELECTRON)


def _check_grid(frequency, values):
    if frequency.ndim != 1 or frequency.size < 10 or values.shape != frequency.shape:
        raise ValueError("spectrum needs at least ten points on one frequency grid")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency grid must be positive and rising")
