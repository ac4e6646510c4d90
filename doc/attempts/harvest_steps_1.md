# Harvest steps, attempt 1: one run instead of a sizing run and a measured run

Row: harvest_steps and harvest_steps_low, at most 16,000 accepted steps a harvest run.

Before: a 1.2 V run at tt of ecf3ce5 took 43,632 steps (design review, finding R23): the trim
4,725, a sizing run of 11,217 that simulated the supply ramp, the reset and one event only to read
the precharge, and the measured run of 27,690.

Change: the sizing run was folded into the measured run. ngspice stops the transient after the
first event (`stop when time > T`), the control block reads the precharge left on C_PZT, alters
the drive source's SIN parameters and resumes, so the ramp, the reset and the first event are
simulated once (benches/harvest.py).

Result: 31,746 steps at tt, 1.2 V (trim 4,579 at its old truncation tolerance, run 27,167), 518 s
of CPU, `signoff sim signoff/leeharv.toml harvest_1v2 --corner tt` at 94c35c9. The trim then
grew to about 6,600 steps when its truncation tolerance went from 7 to 3 to settle its widths
(finding R25; doc/failures.md, "Trim widths that followed the numerics").

Why it is not enough: the measured run alone, three events with the ramp and reset, is still over
20,000 steps at the settings the events need (attempts 2 and 3).
