Main curves
===========

This record was written by `make records` at revision 3c30449 on 2026-12-22 (python/heiboost/records.py).
The ENC comes from .noise of the noise bench at tt (schematic blocks and extracted CSP core)
with the detector capacitance changed, the reset width and the residual rejection from the
channel model fitted at each corner, and the power-on waveform from the startup bench at tt.

The table gives the ENC against the detector capacitance.

=============  ===========
Detector (pF)  ENC (e rms)
=============  ===========
0              74.2
2              95.2
4              122.0
8              182.6
12             246.6
16             312.0
=============  ===========

.. image:: curves.png

.. image:: power_on.png
