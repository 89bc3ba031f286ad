# ci_budget, attempt 2

Figure before: 91, 112 and 109 core-minutes for the whole CI run (attempt 1).

Analysis: a profile of one channel run at ff_cold (69.5 s of CPU) showed 10 to 14 s in the
operating point, where ngspice's gmin stepping took about 2,000 Newton iterations from a zero
guess, and 77 % of the transient in loading the matrix, that is in evaluating devices. The
comparator then held 241 rhigh units (a 200-unit ladder and the trip arms), each an r3_cmc
device of its own; replacing every resistor by an ideal one cut the run by 18 %.

Change:
- `make nodeset` runs the channel fixture's operating point once at tt, ss_hot and ff_cold
  and writes it as .nodeset guesses, chosen by the supply, that the fixture includes. The
  operating point at tt then takes 1.4 s instead of 11 s; it is still solved in full.
  The global options drop noopiter, so Newton iteration starts from the guess; the decks
  without the fixture keep noopiter in their own .options line.
- The release ladder is 33 equal units instead of 200, with the release tap one unit
  (3.0 %) under the replica.

Result: `signoff run signoff/heiboost.toml` took 3,660 s of user CPU (61.0 core-minutes,
8.4 minutes of wall time; /usr/bin/time of signoff and its children on an otherwise idle
8-core machine). By the run folders' times the gain samples took 20.5 core-minutes,
linearity 10.3, residual 8.4, overrange 6.1, deadtime 5.5 and startup 3.6. The rest of CI
adds about one core-minute (csp_core 0.4, nodeset 0.3, tests and builds 0.2). That is about
62 core-minutes against 60, so the row stays open. Looser tolerances still fail: with
reltol 3e-4 or 1e-3 (trtol 1) the channel run at tt stops with "timestep too small" at
6.33 us, the release of the reset, where one coarse step takes RST, SAT, XFER and the TAC
reset latch through their edges together and leaves the latch set.
