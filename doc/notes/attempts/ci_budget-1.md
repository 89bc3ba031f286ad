# ci_budget, attempt 1

Figure before: the first cut's run summed to 68 core-minutes on an idle machine (163 on a
loaded one), against a budget of 60. This revision adds the ten deadtime mismatch samples,
the startup bench, the crossing of the drawn core and more own rows.

Change: the benches were shortened. Linearity reads six events instead of ten, residual
three charges with the recent-event case in the same transient, the gain bench uses a 2 pC
and a 10 pC event and ends before its second TAC reset, deadtime ends at 15 us, and
csp_range steps at up to 20 ns. The simulator settings were tried on channel, deadtime and
startup at the four corners (reltol 1e-3 with and without trtol 1, the default trtol,
trtol 2, trapezoidal integration): every faster setting stopped some run with "timestep too
small", so gear, reltol 1e-4 and trtol 1 stay.

Result: 91 core-minutes for the whole CI run (CPU time of .ci/run on a clean clone; the gain
samples 31, linearity 13, residual 11, deadtime 10, overrange 9), and 112 and 109 in two later
runs of nearly the same revision, in which every run was about a fifth slower on the same
idle machine. It falls short because a
channel event costs 30 to 40 s of CPU whatever its length: about 4,000 time points per
sequence, most of them at the logic edges of the trip, the release, the start of the flat top
and the TAC reset, at about 6 ms a point for some 450 devices. The gain row alone needs 30
runs of two events. The next step is a cure for the "timestep too small" stops, which would
allow the default trtol.
