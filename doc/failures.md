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

The first whole-chip runs took over 6 CPU minutes. The trim run used a 50 ns maximum step and the full kit cell library was parsed in every run. The trim now uses 0.5 us, and only the kit cells in use are copied into each deck. The runs are still over the 4-minute target (see the pending list), mostly because of the short steps that the next entry needs.

## Idle latches flipped within one long step

With the truncation tolerance raised to 7 (`xtrtol=7`, to halve the CPU time of the d_cosim runs), the off, arm and done latches of the LX comparator all set together in one 31 ns step after a 2 us step in the middle of energizing, with none of their set inputs active. DONE then ended the event before any delivery, and the harvest fell apart. The predictor of a long step had landed in the other state of the bistable nodes. Every whole-chip deck now runs with `trtol=1`, ngspice's own value for XSPICE runs, and the same event delivers as it should.

## "time reversal" from the Icarus shim

A sizing run stopped with "Error: time reversal (0.007814345272->0.007814344661) in Icarus Shim VPI!". The shim prints this when VVP is ahead of ngspice's target time, here by 0.6 ns, and then simply waits for ngspice; it does not stop or change the simulation. The harvest bench now lets this one message through and still fails on every other error line.

## The sequencer's polarity toggled twice on one END

In the first whole-chip run at 1.2 V the first event delivered 2.1 nC, but POL and RESTART never changed, so the chip stopped after one event. A trace of lh_seq inside the run showed END going 0, x, 1 in one step: the bridge into d_cosim had a band between its thresholds (0.6 and 1.0 V), a sample inside it reached Icarus as x, and both 0 to x and x to 1 are rising edges, so POL toggled twice. The bridge now has one threshold at 0.9 V.

## Released pin thrown to 4.3 V after the first delivery (open)

With the d_cosim bridge mended, the first event at 1.2 V peaks and the typical corner delivered 2.1 nC into the battery and handed over as designed: DONE_N, SN on, POL toggled, RESTART cleared. When S1 then opened, 2.6 us after SN, PZT jumped to 4.3 V and rang below ground, and no later peak fired. The gradual release passes S1 through its kilo-ohm range in well under a microsecond, because the gate is pulled down at about 1 V/us through that range, so it does not damp the current trapped in L_H, which is what the second reading of the plan predicted. The next step is a release that holds the gate near threshold for several microseconds (a pull-down of a few tens of nA, for example 20 Mohm of res_xhigh_po behind a switch) with a hold-low timer of more than 100 us; it is listed in signoff/pending.

## A flip-flop of the sequencer changed state within one step (open)

In a 0.35 V run at the typical corner and 2.7 V, RESTART (a sky130_fd_sc_hd__dfstp_1 of the mapped sequencer) went from 1 to 0 within one 41 ns step that followed a 20 us step, with its clock and set inputs quiet, both with gear and with trapezoidal integration. The run then missed the first peak. It looks like the Newton iteration of a long step landing in the other state of the latch; a shorter maximum step was not tried to the end. Listed in signoff/pending.

## res_xhigh_po nodes and the slow corner (open)

Two trim runs at the slow corner stopped with "Timestep too small" on a node inside the res_xhigh_po copy of lh_peak, after a singular-matrix warning on the degeneration of lh_bias, and several mismatch samples at slow stopped with a model expression out of range. Both are simulator failures, not circuit ones, but they void the run; they are listed in signoff/pending.
