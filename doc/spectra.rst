Pulse-height spectra
====================

This record was written by `make records` at revision 3c30449 on 2026-12-22 (python/heiboost/records.py).
The figures come from the channel model with its tt fit from the `model` bench (block benches
of the schematic blocks and the extracted CSP core). Each line holds 1000 events (seed 20261222).
Each event is a sampled TAC waveform whose flat top carries a draw of the noise that averaging
cannot remove (both reset sinks integrated over the reset, the kT/C of the TAC reset, the CSP's
ENC) and, on every 10 ns sample, the white noise of the TAC output. The amplitude is read by
flat-top averaging (python/heiboost/flattop.py) and divided by the fitted gain.

The table gives each line's mean and its FWHM, beside the 0.13 to 0.43 % FWHM reported for the
range-booster chip in *Experimental Performance of a Highly-Innovative Low-Noise Charge-Sensitive
Preamplifier With Integrated Range-Booster*.

===========  ==========  ==========  ====================
Line (pC)    Mean (pC)   FWHM (%)    Model, analytic (%)
===========  ==========  ==========  ====================
2            2.0012      0.2155      0.2201
5            5.0024      0.1334      0.1345
10           10.0041     0.1108      0.1154
20           20.0004     0.1057      0.1080
===========  ==========  ==========  ====================

The sinks' current noise below 1 Hz and the 1/f noise of the TAC amplifier are not included,
and ngspice's .noise gives the spectra at the idle operating point of each block.

.. image:: spectra.png
