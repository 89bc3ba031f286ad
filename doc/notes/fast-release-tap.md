# Release tap in the fast-reset mode

With both sink currents doubled and the release tap left one ladder unit (58 mV) under the
replica, a 20 pC reset landed 35, 21 and 38 mV high at tt, ss_cold and ff_cold, because the
CSP output rises twice as fast while the comparator and the sink turn-off keep their delay.
Moving the tap to two units would land about 23, 37 and 20 mV low, outside ±25 mV at ss_cold.

Fix: the release ladder has 66 units of half the length, so the default tap (two units) keeps
its ratio of 1/33, and FAST selects the tap at three units (87 mV). The reset then lands
10.5, −5.4, 15.9 and 7.4 mV from the baseline at tt, ss_cold, ff_cold and ss_hot. The pass
switch in front of the release input moves the default landing by about 0.4 mV.
