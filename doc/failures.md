# Design failures

Each entry is a failure met while designing leeharv, with its cause and the fix.

## FIRE cleared by a PK bounce during the one-shot

The sequencer testbench (tests/lh_seq_tb.sv, with 3 mV of bursty noise on CP_PK) saw FIRE drop 2 us after it rose, with no END, so the event was cut short. A PK fall during the one-shot clocked ARMED low (its input is low while FIRE is set), and the next PK rise clocked FIRE from ARMED, which was now low. FIRE now holds itself until END clears it.

## Hand-over gap of 1.5 ns

The first lh_drv opened the held switch only 1.5 ns after the other gate crossed mid-rail, because the gate sense was two minimum inverters. The second sense inverter now has a weak, long pull-up into a MOS capacitor, which gives 24 to 50 ns over the corners (drive bench). The gradual release described below later replaced the hard release at the hand-over.

## Pin thrown around after the hand-over

A second reading of the plan found that the current still flowing in L_H when the delivering pin is grounded (0.17 to 0.34 mA at 4.5 V) throws the released pin above VBAT and then below ground, because the released switch opened in a few ns. The held switch is now released through a weak pull-down alone and opens over 2 to 4 us, and its strong pull-down is enabled only once its HOLD has been low for a few us, so the end of energizing keeps its 1 ns edge.

## Capacitor-only trim could not cover the corners

A binary trim of capacitor units alone cannot keep every step under 5 % and still span the slow-to-fast RC spread: with at least 20 base units for the step, code 14 is at most 1.62 times code 1, against 1.67 needed. Each trim bit now adds 2^i capacitor units and removes 2^i current units, which keeps the steps at 4.4 to 4.8 % over the whole range.

## Restart fire too late at the fast corner

With RESTART set, CP_PK first kept the 6 mV disarmed threshold, and PK could not fall within 0.5 ms after the peak at the fast corner. RESTART now selects the 2 mV threshold and switches in a small native clamp that speeds up the crossed decision.

## Trimmed at the wrong temperature

A one-shot bench first trimmed at 0 C at the slow corner, because `reset` after `alterparam` restores the deck's temperature and drops an earlier `option temp`. The benches now give `option temp` after every `reset`, and the harvest bench writes the temperature into each of its decks.

## d_cosim runs only once in a process

The first harvest deck trimmed, sized the drive and ran the chip in one ngspice process with `alterparam` and `reset`. Icarus, behind d_cosim, refuses a second run ("This VVP simulation has already run and can not be reused") and the sequencer then had no ports. The harvest bench is now a command that runs three ngspice processes on the same netlist and seed.

## Harvest runs too slow

The first whole-chip runs took over 6 CPU minutes. The trim run used a 50 ns maximum step and the full kit cell library was parsed in every run. The trim now uses 0.5 us, and only the kit cells in use are copied into each deck.

Later attempts, each measured on harvest_1v2 at tt:

| Change | CPU of the run | Run |
|---|---|---|
| trim step and kit cells as above, default solver, `trtol=1` | 10.8 min, and no figures | `signoff sim` on the commit that rebuilt the release |
| KLU solver (same steps, about half the time a step) and a measured run of 20.2 ms instead of 23.2 ms, with the 0.1 fC charge tolerance that the figures need | 9.5 min with figures, and 15.8 min on a busier host | clean-clone CI runs of 4741962 and fb8174c |
| the sizing run folded into the measured run, which stops after its first event, sets the drive and resumes | 8.6 min at 518 s, 31,746 steps (trim 4,579 at its old tolerance, run 27,167) | `signoff sim signoff/leeharv.toml harvest_1v2 --corner tt` at 94c35c9 before the trim change |

The accepted steps of each phase, from `signoff sim` of both harvest benches at tt, slow and fast on 4f4eba0 (0.35 V runs at 2.7 V), three events a run:

| Phase | 1.2 V tt | 1.2 V slow | 1.2 V fast | 0.35 V tt | 0.35 V slow | 0.35 V fast |
|---|---|---|---|---|---|---|
| trim, 16 codes | 6,582 | 6,244 | 6,908 | 6,582 | 6,244 | 6,908 |
| supply ramp, reset, restart hold and its end | 8,420 | 7,185 | 5,386 | 5,717 | 5,829 | 4,945 |
| drive start to the first event | 813 | 1,030 | 760 | 777 | 1,007 | 905 |
| energizing (one-shot) | 3,852 | 4,522 | 4,023 | 2,504 | 2,920 | 2,458 |
| delivery, 2 us after the one-shot | 6,406 | 6,585 | 6,256 | 8,571 | 8,540 | 8,268 |
| release, 2 to 15 us after | 3,858 | 4,203 | 2,815 | 1,282 | 1,403 | 1,173 |
| DONE window, 15 to 60 us after | 596 | 2,578 | 32 | 52 | 58 | 45 |
| between events | 3,486 | 3,888 | 3,372 | 4,015 | 3,681 | 3,046 |
| sequencer replay | | | | 3,075 | 3,049 | 2,988 |
| all | 34,013 | 36,235 | 29,552 | 32,575 | 32,731 | 30,736 |

The CPU of these runs was 790 to 923 s each, with six run at once beside other work. Two things cost most. The delivery is crossed in steps of about 1 ns, and with both switches closed the simulator follows the 25 kHz ring of L_H and C_PZT in 1 us steps down to nanovolts, because the charge tolerance of 0.1 fC is 5 nV on C_PZT (0.75 to 3 ms of every run). Looser settings were tried next (see "Simulator settings of the harvest runs"); none of them gave the same chip, so the runs stay near 30,000 steps against the 16,000 of the project row, and harvest_cpu and ci_time stay in signoff/pending.

## Idle latches flipped within one long step

With the truncation tolerance raised to 7 (`xtrtol=7`, to halve the CPU time of the d_cosim runs), the off, arm and done latches of the LX comparator all set together in one 31 ns step after a 2 us step in the middle of energizing, with none of their set inputs active. DONE then ended the event before any delivery, and the harvest fell apart. The predictor of a long step had landed in the other state of the bistable nodes. Every whole-chip deck now runs with `trtol=1`, ngspice's own value for XSPICE runs, and the same event delivers as it should. That made the flip rarer but did not remove it; the charge tolerance that did is in "Whole-chip harvest at 1.2 V not repeatable" below.

## "time reversal" from the Icarus shim

A sizing run stopped with "Error: time reversal (0.007814345272->0.007814344661) in Icarus Shim VPI!". The shim prints this when VVP is ahead of ngspice's target time, here by 0.6 ns, and then simply waits for ngspice; it does not stop or change the simulation. The harvest bench now lets this one message through and still fails on every other error line.

## The sequencer's polarity toggled twice on one END

In the first whole-chip run at 1.2 V the first event delivered 2.1 nC, but POL and RESTART never changed, so the chip stopped after one event. A trace of lh_seq inside the run showed END going 0, x, 1 in one step: the bridge into d_cosim had a band between its thresholds (0.6 and 1.0 V), a sample inside it reached Icarus as x, and both 0 to x and x to 1 are rising edges, so POL toggled twice. The bridge now has one threshold at 0.9 V.

## Released pin thrown to 4.3 V after the first delivery

With the d_cosim bridge mended, the first event at 1.2 V peaks and the typical corner delivered 2.1 nC into the battery and handed over as designed, but when S1 then opened, 2.6 us after SN, PZT jumped to 4.3 V and rang below ground, and no later peak fired. The weak pull-down passed S1 through its kilo-ohm range in well under a microsecond, so it did not damp the current trapped in L_H. The release is now a replica drop and a ramp: a diode-connected copy of the switch pulls the gate to just above threshold, and a sink of 104 units of a bias reference ramps it at about 80 mV/us, a decade of conductance every 1.3 to 1.6 us at every corner (drive bench in the CI run named in the README). The strong pull-down waits for a hold-low timer of about 100 us, so every fall of a HOLD takes the slow path.

## Released gate dropped to the 2 kohm point saturated S1

The first replica was a 1/100 copy of S1. It dropped the gate to where S1 is 2 kohm for small signals, but a subthreshold switch carries at most about its conductance times kT/q, some 15 uA there, and the 0.17 mA left in L_H threw PZT to 1.2 V. A replica of the smallest width (W = 0.42 um) then pulled the gate down too slowly, for microseconds, while the precharge rang through S1. The replica is now W = 2 um, L = 8 um, whose drop ends near 0.9 V, where S1 is some tens of ohms and can carry the current left in L_H, within about 0.5 us; the ramp starts from there. The sink was enlarged so that the decade time stayed within 1 to 2 us.

## Release rate read from the pin current

The drive bench first took S1's conductance as its drain current over a 10 mV bias. While the gate ramps, the drain overlap charge alone is tens of nA, so the switch looked stuck near 1 Mohm. The bench now sweeps a second power stage's gate once and reads the gate voltages for 1 kohm and 1 Mohm from that map.

## Ramp reference too slow to start from nothing

A reference leg switched on at FIRE took hundreds of us to charge the sinks' gates from a few nA, and a 40-unit mirror on IBP doubled the bias start-up. The reference now runs all the time from two IBP units (1.7 nA), with a small MIM against the kick of a sink's drain; the startup bench carries lh_drv as a load of IBP.

## DONE 90 ns after the node fell back

In the whole chip at 1.2 V peaks and the typical corner, LX fell from VBAT to -0.55 V before SN clamped it, because DONE came about 90 ns after the node passed VBAT, and the 0.17 mA then trapped in L_H was more than the release could damp. The detector node of the small M1 copy was discharged by a 0.25 uA sink. A second sink of about 2 uA now joins once ARM has seen the node high, and DONE comes 2 to 10 ns after the node passes VBAT at tt and slow (dcmp bench, done_delay_ns). Joining it at the off decision instead raised the detection threshold so far that at the fast corner and 0.35 V peaks ARM never saw the node high and no DONE came.

## Flops of the mapped sequencer flipped within one step

In a 0.35 V run at the typical corner and 2.7 V of commit eaa7d05, RESTART (a sky130_fd_sc_hd__dfstp_1 of the mapped sequencer) went from 1 to 0 within one 41 ns step that followed a 20 us step, with its clock and set inputs quiet, and the first peak was missed. The design review traced the same fault in the runs of ecf3ce5 (finding R21). At tt, 0.35 V peaks and 2.7 V, RESTART fell from 1.8 V to 0 and POL rose within one 102 ns step that followed a 50 us step, 0.39 ms after the first peak. END, DONE, WIN and the clock nodes of both flops stayed quiet, and only the slave latches moved. The chip then acted as after an END, grounded LX with 0.34 V still on C_PZT and never fired. At 4.5 V the same flip came at 7.879 ms and FIRE lasted about 1 ns, which was the 0.1 us one-shot runt of the CI run. A 2 us maximum step (POL alone still flipped), itl4 = 100 and 20 fF on the flops' storage nodes did not cure it. The same deck with lh_seq through d_cosim gave a clean event (OS 9.80 us, DONE_N, POL toggled, pins above -0.03 V).

Fix: both harvest benches run lh_seq through d_cosim. harvest_0v35 records the sequencer's inputs at the bridges over the whole run and plays them, edge by edge with the rise and fall times that they had in the chip, into the mapped kit-cell netlist alone, loaded by its next stages, at the corner. The netlist's own rail energy over the measured period replaces that of the bridge cells in the net energy, and the bench fails when an output edge of the replay differs from d_cosim's by more than 0.2 us or in number. On the recorded inputs of a 0.35 V run at tt and 2.7 V, the replay with a 50 us maximum step matched every output edge of d_cosim and drew 5.3 pJ a period from the 1.8 V rail, against 1.5 pJ for the bridge cells. The quiescent bench keeps the mapped netlist in the whole chip, where nothing clocks its flops.

## res_xhigh_po and the first attempt at the operating point

The trim runs of slow seeds 5, 7 and 8 stopped on "Error: 3e164, 2 out of range for ^" in the body resistor of res_xhigh_po (xbias.xr4, xpeak.xr7, xpeak.xr8), and two trim runs at the slow corner stopped with "Timestep too small" after a singular-matrix warning on the degeneration of lh_bias. The design review found the cause (finding R22). ngspice first tries plain Newton at the operating point, and the resistor's body factor 1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) turns negative beyond about 2.2 kV on a segment, so an iterate runs away. Gmin stepping then finds the right point and the run ends with good vectors, but every run of the chip fails that first attempt, with this error or a singular-matrix warning on the RC copy or lh_bias's degeneration, and the bench rightly voids a run on an error line. Which seed stopped followed the mismatch draw.

Fix: every whole-chip deck sets `noopiter`, so the operating point goes straight to gmin stepping. The review's trims of seeds 5, 7 and 8 then ran clean with the same widths as the run without mismatch. Every bench now also fails when an operating point falls back to a transient one (the harvest benches read their logs, and every plain deck has a check after its run), because that leaves latches wherever the supply ramp put them.

## ON could rise outside an event with HIT held in reset

Once every latch of lh_dcmp was cleared outside an event, the idle bench still saw ON and HIT rise at the fast corner with FIRE low, when the free node was thrown above VBAT. The complement output of the HIT latch is a NOR of its set input and HIT, so during reset it followed the comparator, and ON reads that complement. The set input of HIT is now gated by the same clear, so every latch is fully driven while it is cleared.

## Event stretch spent half its energy in crossbar current

The first stretch of FIRE in lh_dcmp discharged a node through a long NMOS chain into a long-channel inverter. It lasted only 0.43 us at tt and cost about 10 pJ an event, half of it crossbar current during the slow ramp. It is now a PMOS charge chain into a MIM with an inverter whose pull-up is off once FIRE has fallen, and the window opens only on the comparator whose HOLD is low.

## Idle latches of lh_dcmp flipped with no input

In the first whole-chip runs the ARM and DONE latches of an unpowered comparator flipped together within one long step, with every set input low. Every latch is now held cleared whenever no event is in progress (FIRE, stretched by 0.5 to 1.9 us, with its own HOLD low). The dcmp_idle bench, with the node free for 5 ms, kicks on VSS, VBAT and the node and 50 us steps, counts 0 edges at every corner; the earlier cell gave 4 at fast there.

## Reverse trip of a slow seed

At the slow corner seed 5 opened DN 14 uA after the current reversed. One more current unit in the gain stage raises the built-in offset from 21 % to 25 % of the sink current (about 6 mV), and all eight slow seeds now open 0.05 to 0.17 mA before the reversal. The body diode carries a little more, so the delivered charge at 0.35 V peaks falls by 2 to 5 %.

## The sequencer testbench hung on the planted fault

With a stray END added between events, the testbench waited for FIRE to fall, and on the planted FIRE-not-held fault it waited for ever until Icarus was stopped after 600 s. Every wait of the testbench is now bounded by a whole period and counts a failure when it runs out.

## Whole-chip harvest at 1.2 V not repeatable: latches set within one step

After the release and DONE were rebuilt, the chip at tt, 1.2 V peaks and 3.6 V fired and delivered at every peak, but the precharge left on C_PZT differed from event to event (0.11 V in the sizing run, 0.30 to 0.38 V in the measured run), one event ran with the wrong polarity, and the bench stopped on its 2 % peak check (peaks 1.3513 and 1.4230 V in the clean-clone CI run of 572b7d3). A rerun that changed only the vectors written took another path after the first event.

Cause, in three reruns of the measured deck of `signoff sim signoff/leeharv.toml harvest_1v2 --corner tt` with internal nodes of lh_dcmp, lh_drv and lh_seq written out:

- At a truncation tolerance of 1 (run A, 5ea2fe9), ngspice crossed each delivery in steps of 150 to 200 ns, and in the single 14 to 20 ns step that followed, OFF, ARM and DONE of the LX comparator all set, SN closed and LX fell to ground with 1.0 to 1.3 mA still in L_H, in all four events. ARM alone needs about 30 ns after OFF. The current left behind rang into C_PZT and added about 0.15 to 0.2 V of precharge.
- Run to its first event with KLU at the same tolerance (run K1, this bench's deck before the fix), OFF, ARM and DONE of the idle LX comparator set together in one 19 ns step after a 160 ns step, 5 ns before the one-shot fell, while OFF_LATE, the only set input of ARM, stayed at -0.05 V. DONE sent END, lh_seq toggled the polarity before any delivery, S1 was released instead of SN, and PZT was pulled to -0.49 V, leaving 0.82 V on C_PZT: the wrong-polarity event of the CI run.
- At a tolerance of 0.2 (run V3, to 7.9 ms), DN opened at 0.70 mA, LX rode the body diode for 366 ns, DONE came as LX fell back through VBAT, and the precharge was 0.085 V at a 1.09 V peak.

A latch node carries about 20 fF (a 3 by 3 um MIM capacitor and the gates), at most 70 fC at 3.6 V, and ngspice's truncation check lets each step err on a node's charge by the larger of reltol times that charge and the charge tolerance, 10 fC by default, a seventh of the swing. The step was then hardly limited by those nodes, and the Newton iteration of a long step could then land in the other state of the bistable nodes. This is the case of "Idle latches flipped within one long step" above, which a tolerance of 1 had only made rarer. Whole runs of harvest_1v2 at tt (run T05 and T02, at 555f662 with the bench's tolerance set to 0.5 and 0.2) gave peaks 1.3695 and 1.4611 V at 0.5, and clean events with precharges of 0.088 to 0.114 V at 0.2; at 0.5 with KLU the sizing event itself set DONE early and left 0.90 V.

Fix: the sizing and measured decks run with `chgtol=1e-16` at a truncation tolerance of 1, and all three decks with the KLU solver, which takes about half the CPU of the default one for the same steps. Two runs of `signoff sim signoff/leeharv.toml harvest_1v2 --corner tt` on this bench, with its measured run still 23.2 ms long, one at a tolerance of 0.2 and one with `chgtol=1e-16` at 1, agreed to three or four digits (peaks 1.1988, 1.1984 and 1.2078 V against 1.1988, 1.1982 and 1.2076 V, net energy 24.27 against 24.29 nJ a cycle) for the same CPU (1244 and 1241 s), which the default charge tolerance at 1 and a tolerance of 0.5 did not. The charge tolerance was kept, because it tightens the step only where small nodes move. In the clean-clone CI run of fb8174c the 1.2 V harvest gave its figures at every corner (24.29, 24.33 and 22.84 nJ a cycle at tt, slow and fast), and the precharge 30 us after each event stayed within 0.006 V of the others at each corner. The design still must not depend on the step: the latches of lh_dcmp are held cleared outside an event, but not yet while the low-side switch energizes the inductor, when the flip above happened; that stays in signoff/pending.

The measured peaks also depended on the first event: it started from an empty C_PZT, so it left less precharge than later events, and the first measured peak came out 2.1 % low at a tolerance of 0.2. The sizing run now drives C_PZT to the named peak in the first half-cycle, and the measured run adds a boost to its drive for the first half-cycle only, so its first event is the sizing run's event and the next peak starts from the steady precharge.

## d_cosim found no Icarus image under a path with capitals

In copies of the project under /tmp/w/rA and similar, the trim run failed with 'TEST_OUT did not pulse once for code 0'. ngspice lowercases the netlist, so the d_cosim model looked for the image under /tmp/w/ra, printed "Unable to open input file", warned of mismatched port counts and ran the sequencer with no ports. The harvest bench now fails on both messages and names the log. The README asks for a checkout path without capitals.

## Simulator settings of the harvest runs

With the latches of lh_dcmp held cleared while their low-side switch is on, looser settings were tried on the harvest decks that `signoff sim` wrote at tt on 4f4eba0 (1.2 V at 3.6 V, 0.35 V at 2.7 V), by changing only the deck's option line and running it again with ngspice. `scripts/compare_settings.py` compares each with the deck's own setting (`trtol=1`, `chgtol=1e-16`): a setting is kept only with the same events and POL sequence (every edge within 20 us), pin minima within 2 mV and net energy within 1 % of the input energy.

| Setting | 1.2 V: run steps, result | 0.35 V: run steps, result |
|---|---|---|
| `trtol=1`, `chgtol=1e-16` (kept) | 27,431 | 22,918 |
| `trtol=1`, default charge tolerance | 11,494: DN opened with 0.9 mA left, no DONE, LX at -0.53 V until WIN, net 6 % of the input low | 10,019: every edge 33 us off, pins 9 mV off, net 3.8 % of the input off |
| `trtol=1`, `chgtol=1e-15` | 20,824: the same within 10 us, 0.005 mV and 0.04 % | peaks 1.56 and 1.75 V, the run is void |
| `trtol=1`, `chgtol=3e-16` | 21,873: the same within 11 us, 0.005 mV and 0.15 % | 19,691: edges 41 us off, pins within 0.17 mV, net within 0.03 % |
| `trtol=3`, `chgtol=1e-16` | no event at the first peak | not run |
| `trtol=7`, default charge tolerance | no event at the first peak; with both switches released LX drifted to 1.5 V before the drive started | no event at the first peak |

So no looser setting gave the same chip at 0.35 V, and the harvest decks keep `trtol=1` and `chgtol=1e-16`. The slow and fast corners were not tried at the looser settings, because the typical corner already failed.

## Trim widths that followed the numerics

The design review found that the trim run's widths moved by up to 1.3 % with fixture parts that are idle during the trim (finding R25). The trim deck ran at a truncation tolerance of 7. Run again by hand from the trim deck of a 0.35 V run at tt (94c35c9's bench with the cells of 468d493), its widths moved by up to 0.38 % when every tolerance was halved (`trtol=3.5`, reltol, abstol, vntol and chgtol at half their defaults), and a maximum step of 100 ns instead of 500 ns moved them by 0.8 %. At a truncation tolerance of 3 they moved by at most 0.10 % against the halved setting (`trtol=1.5` with the others halved), for 6,615 steps instead of 4,579. The trim deck now runs at 3. At tt the chosen code stayed 7 (9.77 us).

## Restart event before any vibration

In the first runs of the new harvest bench at 0.35 V, tt and 2.7 V, before the restart hold was built, the crossed comparator fell 0.35 ms after the reset was released, with no drive yet and both pins within microvolts of ground, and the restart event fired with nothing to harvest. WIN ended it, POL toggled and RESTART cleared, so at the first peak the chip waited in the wrong half and PZT went to -0.32 V. Why PK fell was not traced further. The restart hold of lh_drv now keeps END high for its 2 to 4 ms, which holds FIRE and ARMED cleared in lh_seq, so no event can fire before the free pin is released, and the bench starts its drive after the hold has ended.

## The mapped sequencer lost the polarity on END

The replay of the sequencer's recorded inputs into its mapped netlist (finding R28) gave POL no toggle at the END of the first event, where d_cosim's did. END clocked the polarity flop and, through idle_n, cleared FIRE, which was that flop's data. In the mapped cells the clear reached the data input before the clock edge registered; in Icarus the order of the two is fixed by the language. POL and RESTART are now clocked by the fall of FIRE itself, which only an END or a restart can cause, so their data no longer races their clock. The sequencer testbench passes as before, and the replay then matched d_cosim.

## Replayed flops flipped within one step

At ngspice's own tolerances the mapped sequencer, replayed alone, flipped the master latch of its FIRE flop when PK fell to arm it, with the flop's clock high and steady, in the first short step after a 50 us step; a 2 us maximum step did not help. At a truncation tolerance of 1 another latch still flipped later in the run. With a truncation tolerance of 1 and reltol of 1e-4 every output edge matched d_cosim's, for about 3,100 steps of a circuit of fifteen cells, and the replay runs there.

## Quiescent current of 0.6 uA from a floating sample in lh_dcmp

In the CI run of dfcba25 the quiescent row read 627.8 nA against 40 nA, and the planted fault peak_tail_mirror could catch nothing because the row failed without it. The node kept_n of lh_dcmp samples the comparator's state at the end of an event and is driven only then. While a switch is held on for a whole half-cycle, and from power-up until the first event, it floated, drifted to mid-rail and its inverter drew about 0.6 uA from the battery. Two minimum PMOS devices now tie kept_n to VBAT while the latches are cleared (idle_n low) or the comparator's switch is held (hold_n low). The quiescent bench then read 19.2 nA at tt (`signoff sim signoff/leeharv.toml quiescent --corner tt` at bc0f57c), and lh_dcmp's own sign-off configuration passed with the two devices drawn.

## Restart hold too long at slow and 4.5 V

With the harvest drive starting at 5.0 ms, the 0.35 V runs at slow and 4.5 V with mismatch (`signoff sim signoff/leeharv.toml harvest_0v35 --corner slow --samples 8` at bc0f57c) showed the restart hold ending between 4.35 and 5.25 ms (3.65 to 4.55 ms after SN_HOLD fell), against 4.3 to 4.45 ms at 2.7 V. On seed 1 the hold was still on when the drive started, and the bench stopped on its own check. On seed 5 the hold ended at 5.25 ms, after the drive had started, and the restart event fired 6 us later; on seed 7 it ended at 4.98 ms and the restart event fired at 5.26 ms. Both fired with the transducer at about 1 mV, so there was no event at the first peak and the bench stopped on its measure. On seed 6 the hold ended at 4.44 ms and PK never fell, at the first peak or later: the crossed decision was not made at all (not traced further). The hold of lh_drv grows with the battery voltage, and the drive bench ran only at each corner's own supply (2.7 V at slow), where it read 3.51 ms. The harvest benches now start the drive at 5.6 ms, and the restart hold row runs at 2.7 and 4.5 V. There it read 1.78 ms at fast and 2.7 V and 4.20 ms at slow and 4.5 V, against 2 to 4 ms, because the hold's ramp was timed against the battery less a PMOS threshold. The ramp now charges a PMOS gate capacitor and is compared with the drop of 24 bias units across one resistor of the bias's own poly, referred to VSS, so the length follows the resistor and the gate oxide and not the battery: 2.30 to 3.51 ms over slow, tt and fast at 2.7 and 4.5 V (drive bench, `signoff sim signoff/leeharv.toml drive --corner C --at vdd=2.7,4.5` at 5680b20). A chain of resistor segments failed first: with no current flowing after the hold, an inner node settled at 13.7 kV, where the poly's voltage coefficient makes its resistance negative, and drew 0.69 mA at slow and 4.5 V; one instance with a clamp to VSS cured it.

The peak bench, run at slow and 4.5 V on the same eight seeds (`signoff sim signoff/leeharv.toml peak --corner slow --at vdd=4.5 --samples 8` at 56f67d2), decides the restart 0.10 to 0.23 ms after the peak on every seed, because its pin is held at exactly 0 V until the drive starts. In copies of its restart case with a decaying 25 kHz ring added on the pin before the drive, a 30 mV ring fired seeds 5 and 7 early at 4.5 V, 43 us after the ring began, and none at 2.7 V; at 50 mV every seed fired at 4.5 V. At 4.5 V CP_PK's first stage runs on about half as much bias again (15.6 nA against 10.2 nA at slow), so it follows lobes that it averages away at 2.7 V, and the clamp that holds its output near the trip point during a restart leaves only 115 to 135 mV of margin. Whether the whole chip puts such a ring on the free pin as the hold ends is not traced yet, and the missing decision of seed 6 is not explained by the block bench.

## PZT node network thrown below ground within one step

In the same slow 4.5 V run without mismatch, the first event came 0.19 ms after the first peak and delivered, and LX was then held with PZT free. At 11.2652 ms, after a 34.6 us step and three cuts of the step to 68 ns, ngspice accepted a point at which PZT and the inductor's far end had both moved 0.58 V down together, the sense and copy nodes of lh_peak's RC copy 0.85 to 0.88 V down, and the inductor current from 0 to 20 uA. No input or logic signal changed there, and the charge on the copy's 9 pF of MIM had no path to move in 68 ns. The copy network, res_xhigh_po to VSS, then stayed at -0.88 V, pulled PZT through the sense switch to the body-diode clamp at -0.566 V and held it there, so the later peaks read 0.567 V and the bench stopped on its 2 % check. The trace was repeated by running the bench's own deck again with more nodes written, under the run's start-up file; without that file (ngspice's default behaviour, not the kit's `hsa`) the same deck took another path. The kit's res_xhigh_po model is used outside its range once a node of the copy falls below VSS (see "res_xhigh_po and the first attempt at the operating point"). Not mended yet: the 0.35 V rows at slow and 4.5 V stay in signoff/pending where it recurs.

## Restart event at the end of the new restart hold

With the restart hold timed against a threshold referred to VSS, every harvest run at fast (1.2 V at 3.6 V, 0.35 V at 2.7 and 4.5 V) failed (`signoff sim signoff/leeharv.toml harvest_1v2 --corner fast` and the same for harvest_0v35, at 5680b20). The hold ended at 2.766 ms, LX was released through the slow path and moved by less than 50 uV, and PK fell 15 us later with no drive yet, so the restart event fired at 2.78 ms and the first peak found the chip in the wrong half. The same deck run to 3.4 ms with the previous lh_drv in its place (hold ending at 2.55 ms) gave no event. The crossed restart decision therefore sits at its trip point as the hold ends, and the new hold's end tips it at fast; it is the restart event before any vibration seen at tt before the hold existed. At tt and slow, and on the eight slow seeds at 2.7 and 4.5 V, every run decided at the first peak (0.03 to 0.25 ms after it). The deck of that run, cut to 3.2 ms and run again with lh_peak's nodes written (harvest_1v2 at fast, 0da793e), showed the cause. While RESTART was high, the native clamp of CP_PK conducted from fold_d into fold_o and held fold_o only 15 mV below fold_d with the pin at rest (12 mV at 2.7 V and 19 mV at 4.5 V in the peak bench's circuit). As the hold ended, IBP dipped by about 9 mV and recovered over some 50 us. The tail currents rose together, and fold_o, with a few tens of fF, rose faster than fold_d with the gates of its load devices, from 0.436 to 0.465 V against 0.451 to 0.456 V, so PK fell 15 us later. The pin moved by less than 50 uV. The peak bench never met this, because its pin is held at exactly 0 V and nothing steps its IBP. The clamp's switch now follows risen, so the clamp acts only once the sensed pin has risen in the right half. The same deck then held fold_o 328 mV below fold_d at rest and at least 292 mV below it after the hold's end, and harvest_1v2 and harvest_0v35 at fast (2.7 and 4.5 V) completed with the restart decided 0.07 to 0.13 ms after the first peak (`signoff sim signoff/leeharv.toml harvest_1v2 --corner fast -j 1` and `harvest_0v35 --corner fast --at vdd=2.7|4.5` at 83db8be). The peak bench has a case for it: restart_rest_fires counts the falls of PK through a 1 nA, 30 us bias dip and a 30 mV, 25 kHz ring with the pin at rest, at 2.7 and 4.5 V. It read 2 to 38 with the old cell at tt, slow and fast and 0 after, on the slow seeds too.

## Comparator turn-on slowed by the drawn wiring

With both comparators run from the extracted lh_dcmp, the dcmp bench at slow turned the diode switch on 82.2 to 87.5 ns after its node passed the battery, against 50 ns (CI run of 48ed7d6); the schematic gave at most 26.4 ns there (CI run of 4741962), and tt and fast stayed within 44.5 ns. The cell's own sign-off configuration judged only the off decision, so this was first seen in the whole CI run. Each node of the on path was timed in the bench's slow deck, run again by hand with the schematic and with the extracted cell. The wire on gl, the buffered G_LS that reaches all four rows (about 350 fF), delayed every turn-on by 16 ns. The wire on bd (27 fF, about as much as XCBD) stretched the 20 ns boost to 46 ns. Weak drivers on cmp_raw, cmp_n, hit_n, boost and run_n added about 15 ns more. The sizes were mended, and the drawing follows them: the gl buffer and the PMOS of its first inverter are wider, XPBD is L=4 instead of 8, and the comparator's output inverters, the HIT set device and the run gate are wider. The on delay is then 39.3 to 44.3 ns at slow with the extracted cell, 11.9 to 22.0 ns at tt and 12.2 to 15.1 ns at fast (`signoff sim signoff/leeharv.toml dcmp --corner C -j 1` at 92084f4). With the schematic alone the boost is now about 10 ns, since its 20 ns relies on the drawn wiring on bd. signoff/lh_dcmp.toml now judges the drawn cell's on delay too (dcmp_on_delay_drawn, from the dcmp_drawn bench).

## Sweep runs started without an operating point

The first run of the interlock sweep at slow (`signoff sim sweeps/leeharv_sweeps.toml interlock --corner slow --at case=0,1,8,9,16,17 -j 2` at 0da793e) failed in all six cases after running in full. The node of the trigger's counting capacitor had no DC path, gmin and source stepping stopped on a singular matrix at that node, and every run fell back to a transient operating point, which the bench's own check rejects. The capacitor now has 10 Gohm to ground (a 10 s time constant).

## Sweep step times rounded to 50 ns

ngspice's `$&` writes a vector with six digits, about 50 ns at 15 ms, whatever numdgt says. The interlock bench passed its step time to `alter` that way, so the steps landed 514 to 537 ns after OS fell instead of 500 ns, and in case 17 at slow the trigger time read back fell just before the second fall of OS, so the figures came from the first event. The bench now passes the vector itself to `alter` and prints the trigger time with twelve digits, and the steps land within 0.02 ns of 500 ns (same command at 05ce483). The harvest bench sizes its drive through `$&` as well, where six digits of an amplitude are harmless.

## Noise on the free pin near ground multiplied the steps

For the noise run of design review R12, CP_PK's input-referred noise at fast was taken from a noise analysis of lh_peak with lh_bias, armed, with the pin at rest: 56 uV rms over the 0.68 to 4.8 kHz band in which the pin reaches the decision pair (42 to 43 uV at tt and slow). A noise voltage of that size in series with C_PZT, as its Norton current across it, was added to the 0.35 V harvest run. At tt the run passed the bench's 30 minute limit. A copy of its deck cut to 9 ms took 19,312 steps against 8,855 without the noise, and the extra steps all fell within the 0.4 ms after the drive started, while the free pin was still within about 5 mV of ground; once the pin had risen the steps were as without noise. Before the drive, with both switches closed, the noise also kept the 25 kHz ring of L_H and C_PZT going (16,792 steps to 4 ms against 8,748). The noise run is therefore not in the sign-off configuration yet (signoff/pending, noise_run).

## Free pin thrown at the end of the restart hold at slow and 4.5 V

With lh_dcmp's on path resized for the drawn wiring and lh_peak's restart clamp switched by risen, the 0.35 V run at slow and 4.5 V (`signoff sim signoff/leeharv.toml harvest_0v35 --corner slow --at vdd=4.5 --samples 0` at 6b0dc15) had no event at the first peak, and the bench stopped on its measure of the first event. Its deck, run again to 4.6 ms with more nodes written, showed the restart hold ending at 3.763 ms with PZT held and LX released through the slow path, both of LX's switches off (G_D at the battery, G_LS at VSS) and LX at -17 uV. At 3.99043 ms, after a 10.7 us step, ngspice accepted a point at which LX had risen to 0.38 V within 22 ns, and 2.26 V 50 ns later, with VBATP carrying a few uA. LX then crept up to 2.8 V over the next 0.6 ms and followed the transducer from there, 3 V above ground, so the chip saw no peak. The same run with only the lh_peak change (the earlier lh_dcmp) decided at the first peak, but two of its first five slow seeds at 4.5 V had LX thrown onto its junction at -0.566 V at the end of the hold instead; with only the lh_dcmp change, the restart event fired at the end of the hold as it did at fast. Whether an inductor current left in the loop at the release throws the free pin, or the simulator does, is not traced yet. The rows at slow and 4.5 V stay in signoff/pending.


## Sequencer left unknown by a reset with END already high

A reset test of lh_seq alone in Icarus, with the inputs that the chip gives it, failed: END high from time zero (lh_drv holds END while both HOLDs are high and through the restart hold), a RESET_N pulse, and PK moving once during the restart hold. FIRE and ARMED stayed unknown through the reset, and the first PK edge in the hold took FIRE from x to 0. That fall clocked the polarity and restart flops, so RESTART cleared and POL toggled with no fire, and the crossed restart decision never fired (tests/lh_seq_reset_tb.sv: 18 failed checks, 4 unknown outputs and 2 moves with no fire). Both flops were cleared only on a fall of run_n & ~END, which has no fall while END stays high. The mapped netlist passed the same test, because its dfrtp cells reset on the level, and the sequencer testbench let END fall during its reset, so neither had shown it. Both flops now take the fall of run_n and the rise of END as clear events. Synthesis merges the two into the one reset pin of each cell, so the mapped netlist has the same 15 cells and connections as before; the synthesis script merges the clear that dfflibmap builds for each flop before abc maps it.

## Quiescent figure set by a flip of the mapped sequencer

With the sequencer's clear of FIRE and ARMED rewritten, the mapped netlist kept its cells and connections, but two gates' inputs (the NOR2 and OR3 that read RESTART and FIRE) and the order of the cells changed. The quiescent row then read 32.8 nA at tt instead of 17.1 nA (CI run of f25f1b4, and `signoff sim signoff/leeharv.toml quiescent --corner tt` at f25f1b4 and at 40d5bcb). A copy of the deck at f25f1b4 with the sequencer's nodes written read the same 32.8 nA and showed why. At 3.499 ms, in a 33 ns step after a 20 us one, RESTART fell and rose again and POL toggled while FIRE stayed low, so the window was measured with POL 1 and RESTART set, a state that the sequencer cannot reach. A copy with reltol=1e-4 instead cleared RESTART alone at 3.496 ms and read 18.0 nA. This is the flip of the mapped kit-cell flops in whole-chip runs (design review R21), which the quiescent bench can still meet, since it keeps the mapped netlist; which state the flip leaves depends on the netlist's order. The row stays met in each case, but its figure is not that of the sequencer's true state. Not mended yet (signoff/pending, quiescent_seq_flip).
