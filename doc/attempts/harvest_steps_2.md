# Harvest steps, attempt 2: a looser charge tolerance

Row: harvest_steps and harvest_steps_low, at most 16,000 accepted steps a harvest run.

Before: the harvest decks run at `trtol=1` and `chgtol=1e-16`. With both switches closed the
simulator follows the 25 kHz ring of L_H and C_PZT in 1 us steps down to nanovolts (0.1 fC is
5 nV on C_PZT), and each delivery is crossed in steps of about 1 ns.

Change: with the latches of lh_dcmp held cleared while their low-side switch is on (so that no
latch can set within one long step), the decks that `signoff sim` wrote at tt on 4f4eba0 were run
again with only the option line changed, at ngspice's default charge tolerance, at 1e-15 and at
3e-16. scripts/compare_settings.py compared each with the tight setting: the same events and POL
sequence with every edge within 20 us, pin minima within 2 mV, net energy within 1 % of the input
(design review, finding R29).

Result (run steps without the trim and the replay):

| Setting | 1.2 V | 0.35 V |
|---|---|---|
| `chgtol=1e-16` (kept) | 27,431 | 22,918 |
| default | 11,494: DN opened with 0.9 mA left, no DONE, LX at -0.53 V until WIN | 10,019: every edge 33 us off |
| 1e-15 | 20,824, matches | peaks 1.56 and 1.75 V, the run is void |
| 3e-16 | 21,873, matches | 19,691: edges 41 us off |

Why it is not enough: no looser charge tolerance gave the same chip at 0.35 V, and the one that
matched at 1.2 V still took 20,824 steps before the trim's 6,600.
