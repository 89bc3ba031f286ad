# ============================================================================
# flattop.py  TAC amplitude from sampled flat-top waveforms
# ============================================================================
"""TAC amplitude of each event in a sampled transient.

The flat top is averaged over the FT_VALID window less a guard band at each
end, and the reset level over a span that ends where SAT rises. Both means
use the trapezoid rule in time, so a non-uniform grid (as ngspice writes it)
is weighted correctly, and both ends of a span are interpolated linearly.
Logic levels are judged at half of the logic high, which is the supply of
the corner.

The guard band is a fraction of the window, so that the average covers the
same part of the flat top at every corner, where the one-shot makes the
window 2.6 to 3.4 us long. The default of 0.25 averages the middle half of
FT_VALID, as the channel bench does.

The reset span is a time, because the idle level does not depend on the
window. The default of 0.25 us is the second half of the shortest TAC reset
(0.5 us), which keeps the span clear of the return from the previous flat
top and still averages the noise on the model's waveforms.
"""

from collections import namedtuple

import numpy as np

GUARD = 0.25
RESET_SPAN = 0.25e-6
LOGIC_HIGH = 3.3

Event = namedtuple("Event", "amplitude flat_top reset_level sat_rise window_start window_stop")


def events(time, tac_out, ft_valid, sat, guard=GUARD, reset_span=RESET_SPAN, logic_high=LOGIC_HIGH):
    """One Event for each FT_VALID pulse, in time order."""
    time, tac_out, ft_valid, sat = _arrays(time, tac_out, ft_valid, sat)
    if not 0 <= guard < 0.5:
        raise ValueError(f"guard band {guard} is not a fraction between 0 and 0.5")
    if not reset_span > 0:
        raise ValueError(f"reset span {reset_span} is not a positive time")
    if not logic_high > 0:
        raise ValueError(f"logic high {logic_high} is not positive")
    threshold = logic_high / 2

    # FT_VALID pulses
    if ft_valid[0] > threshold:
        raise ValueError("FT_VALID is high at the start of the trace")
    if ft_valid[-1] > threshold:
        raise ValueError("the last FT_VALID pulse never ends")
    rises = _crossings(time, ft_valid, threshold, rising=True)
    falls = _crossings(time, ft_valid, threshold, rising=False)
    if rises.size == 0:
        raise ValueError("no FT_VALID pulse in the trace")
    sat_rises = _crossings(time, sat, threshold, rising=True)

    found = []
    previous_fall = time[0]
    for start, stop in zip(rises, falls):
        # The TAC leaves its reset at the first SAT rise after the previous flat top, and a
        # later rise (a pile-up) lands on the running ramp, so the first one is taken.
        candidates = sat_rises[(sat_rises >= previous_fall) & (sat_rises < start)]
        if candidates.size == 0:
            raise ValueError(f"no SAT rise before the FT_VALID window at {start:.4g} s")
        sat_rise = candidates[0]
        if sat_rise - reset_span < previous_fall:
            raise ValueError(f"reset span before SAT at {sat_rise:.4g} s reaches back past "
                             f"{'the previous flat top' if found else 'the start of the trace'}")

        margin = guard * (stop - start)
        flat_top = _mean(time, tac_out, start + margin, stop - margin)
        reset_level = _mean(time, tac_out, sat_rise - reset_span, sat_rise)
        found.append(Event(flat_top - reset_level, flat_top, reset_level, sat_rise, start, stop))
        previous_fall = stop
    return found


def amplitudes(time, tac_out, ft_valid, sat, guard=GUARD, reset_span=RESET_SPAN, logic_high=LOGIC_HIGH):
    """Flat top less reset level in volts, one for each FT_VALID pulse."""
    return np.array([event.amplitude for event in
                     events(time, tac_out, ft_valid, sat, guard, reset_span, logic_high)])


# ============================================================================
# Helpers
# ============================================================================
def _arrays(time, *signals):
    arrays = [np.asarray(values, dtype=float) for values in (time, *signals)]
    for values in arrays:
        if values.ndim != 1:
            raise ValueError("waveforms must be one-dimensional arrays")
        if values.size < 2:
            raise ValueError("waveforms need at least two points")
        if values.size != arrays[0].size:
            raise ValueError("waveforms differ in length from the time grid")
        if not np.all(np.isfinite(values)):
            raise ValueError("waveform holds NaN or infinite points")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ValueError("time grid is not strictly rising")
    return arrays


def _crossings(time, values, threshold, rising):
    """Times where values cross threshold, interpolated between samples."""
    high = values > threshold
    index = np.flatnonzero(high[1:] != high[:-1]) + 1
    index = index[high[index] == rising]
    before, after = index - 1, index
    fraction = (threshold - values[before]) / (values[after] - values[before])
    return time[before] + fraction * (time[after] - time[before])


def _mean(time, values, start, stop):
    """Trapezoid mean over [start, stop], the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"span {start:.4g} to {stop:.4g} s lies outside the trace")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))
