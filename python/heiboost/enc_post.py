# ============================================================================
# enc_post.py  ENC and its share by device group, noise bench
# ============================================================================
"""Reads the noise bench's spectra from $SIGNOFF_DIR and prints the ENC.

Prints enc_e and one enc_GROUP_e line for each device group, as
"name = number". Exits non-zero when a file is missing or garbled, when a
contribution is negative or undefined, or when the groups do not add up to
the total.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from heiboost import enc, rawfile

TAU = 1e-6

# first match wins; paths are those of the channel netlist
GROUPS = [
    ("input_pair",       r"xcsp\.xcore\.xm[12]\."),
    ("folding_sinks",    r"xcsp\.xcore\.xm[34]\."),
    ("cascodes_load",    r"xcsp\.xcore\.xm([5-9]|10)\."),
    ("reset_sinks",      r"xcsp\.(xcore\.xs|xms[rc]\.)"),
    ("amplifier_bias",   r"xcsp\.xcore\."),
    ("feedback",         r"xcsp\.xm(f|s|ls|lsb|plb|nlb|sgp|sgn|inv|ipv|por)\."),
    ("reference_filter", r"xbias\.(xmfl|xmr\d?|xcref)\."),
    ("input_clamp",      r"xcsp\."),
    ("bias",             r"xbias\."),
    ("test_hold",        r"^onoise_(rtest|vtest)"),
    ("detector_series",  r"^onoise_rdet"),
    ("other_blocks",     r"."),
]


def group_of(name):
    for group, pattern in GROUPS:
        if re.search(pattern, name):
            return group
    raise ValueError(f"no group for {name}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        noise = rawfile.read(folder / "noise_spectra.raw")[0]
        transfer = rawfile.read(folder / "transfer.raw")[0]
    except rawfile.RawFileError as error:
        print(f"enc_post: {error}", file=sys.stderr)
        return 1

    frequency = np.real(noise.get("frequency", np.array([])))
    total = noise.get("onoise_spectrum")
    transfer_frequency = np.real(transfer.get("frequency", np.array([])))
    output = next((values for name, values in transfer.items() if name.lower() in ("v(csp_out)", "csp_out")), None)
    if total is None or output is None or frequency.size == 0:
        print("enc_post: spectra lack frequency, onoise_spectrum or v(csp_out)", file=sys.stderr)
        return 1

    peak = enc.shaped_peak(transfer_frequency, output, TAU)
    scale = 1.0 / (peak * enc.ELECTRON)

    # a device's total comes under its own name and its parts under NAME_part; add totals only
    names = [name for name in noise if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    power = {group: np.zeros_like(frequency) for group, _ in GROUPS}
    for name in totals:
        values = noise[name]
        values = np.real(values)
        if np.any(~np.isfinite(values)) or np.any(values < 0):
            print(f"enc_post: {name} has a negative or undefined contribution", file=sys.stderr)
            return 1
        power[group_of(name)] += values ** 2

    enc_total = enc.shaped_noise_rms(frequency, np.real(total), TAU) * scale
    shares = {group: enc.shaped_noise_rms(frequency, np.sqrt(values), TAU) * scale for group, values in power.items()}
    added = np.sqrt(sum(value ** 2 for value in shares.values()))
    if abs(added - enc_total) > 0.02 * enc_total:
        print(f"enc_post: the groups add to {added:.1f} e, the total is {enc_total:.1f} e", file=sys.stderr)
        return 1

    print(f"enc_e = {enc_total:.3f}")
    for group, value in shares.items():
        print(f"enc_{group}_e = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
