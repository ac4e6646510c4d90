# Harvest steps, attempt 3: a looser truncation tolerance

Row: harvest_steps and harvest_steps_low, at most 16,000 accepted steps a harvest run.

Change: the same decks as in attempt 2 (tt, 4f4eba0), with the truncation tolerance raised from 1
to 3 at the tight charge tolerance, and to 7 at the default charge tolerance; compared by
scripts/compare_settings.py as in attempt 2.

Result: at `trtol=3` the 1.2 V run had no event at the first peak. At `trtol=7` with the default
charge tolerance neither the 1.2 V nor the 0.35 V run fired at the first peak, and with both
switches released LX drifted to 1.5 V before the drive started. The replay of the mapped
sequencer, 15 cells, needs `trtol=1` and `reltol=1e-4` as well (doc/failures.md, "Replayed flops
flipped within one step").

Analysis: at the settings that keep the chip, a 1.2 V run at tt spends about 6,600 steps on the
trim of sixteen codes, about 8,400 on the supply ramp, the reset and the restart hold, so about
15,000 before the first event, and then about 6,000 on each of three events with the time between
them (energizing about 1,300, delivery about 2,100, release about 1,300; table in doc/failures.md). Holding steps to 16,000 would need the trim,
the restart hold or events left out of the run, and each of them is part of what the harvest rows
judge (the trimmed width of each corner, every peak after reset, the event-to-event precharge), or
a faster description of the events, which is the real-number model's part. The
figures: doc/failures.md, "Harvest runs too slow" and "Simulator settings of the harvest runs".
