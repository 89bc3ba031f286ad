Fine linearity sweep
====================

This record was written by `make records` at revision 3c30449 on 2026-12-22 (python/heiboost/records.py).
The figures come from the channel model, whose parameters were fitted by the `model` bench at
each corner from block benches of the schematic blocks and the extracted CSP core. The charge
runs from 2 to 20 pC in 0.1 pC steps, and the INL is taken from a least-squares line, in percent
of the 20 pC full scale, against a limit of 1.0 %.

The table gives the gain, the INL and the charge where the INL is largest.

=========  ============  ========  ===========  ============  =============  ======
Corner     Gain (V/pC)   INL (%)   Worst (pC)   At 2 pC (V)   At 20 pC (V)   State
=========  ============  ========  ===========  ============  =============  ======
tt         0.09993       0.0216    20.0         0.2000        1.9985         met
ss_hot     0.09088       0.0126    20.0         0.1926        1.8283         met
ss_cold    0.09094       0.0244    20.0         0.2056        1.8422         met
ff_cold    0.11099       0.0322    20.0         0.2018        2.1991         met
=========  ============  ========  ===========  ============  =============  ======

.. image:: linearity_fine.png
