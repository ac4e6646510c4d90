Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and working concrete cases through it by hand. Later readings added the cases R15 to R35 and S2, the last of them from whole-chip runs. Nothing in the review itself was simulated. The table keeps each finding, how serious it is, what the design does about it, and the test or run that covers it now. Where that test is not built yet, the finding also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The start delay was budgeted with twice the true slope of pin minus copy. With the (1 - cos) half at 0.35 V the slope is 13.8 mV/ms at tau = 0.2 ms, so 4 mV of offset started energizing up to 0.63 ms late over the PDK's tau spread, and an early start read as a miss.
     - high
     - CP_PK has a built-in early threshold of 2 mV once armed and about 360 um2 input devices (2.2 mV of random offset at 3 sigma in the peak bench). The start delay is measured to the nearest start on either side of a peak.
     - ``peak`` bench at every corner, at both ends of the tau range and on eight slow seeds (rows ``peak_start*``); rows ``start_delay``, ``missed_peaks`` and their mismatch rows.
   * - R2
     - After the diode turned off, the free pin rang through zero and sat on a junction clamp until a late, clocked swap, which then kicked the newly sensed pin.
     - high
     - The hand-over is local to lh_drv: DONE grounds the delivering pin within about 10 ns, before the sequencer hears of it. The held switch is released gradually (R15).
     - Lowest PZT and LX voltage after the first event in both harvest benches, at every corner (rows ``pin_undershoot_*``, at least -0.1 V).
   * - R3
     - A clocked sequencer of about 25 flops leaks 1.4 to 2.5 nJ a cycle at the fast corner, more than the net gain at 0.35 V, and no bench saw its 1.8 V current.
     - high
     - lh_seq has no clock and four flops (14 kit cells after synthesis). harvest_0v35 and quiescent run its mapped kit-cell netlist on VDD, so its leakage is in net_nj and iq_na.
     - ``harvest_0v35`` (row ``net_energy_low``) and ``quiescent`` (row ``quiescent``).
   * - R4
     - A restart in the wrong half could leave the harvester stuck, with no diode ever waking.
     - high
     - The one-shot's second threshold WIN ends an event in which no diode conducted, and the sequencer swaps on it as on DONE.
     - The sequencer testbench (an event that gets WIN and no DONE). The restart sweep at eight drive phases is built; at slow only case 2 (release at 90 degrees) has run, delivering within 0.78 periods (doc/sweeps.md), and the rest is pending (``restart_bench``).
   * - R5
     - A drive of w C Vpeak / 2 gave 1.5 V peaks for 1.2 V, because each delivery precharges C_PZT by about Vpeak^2 / 2 VBAT.
     - high
     - The harvest bench sizes the drive from one event at the corner, prints every measured peak and fails when one after the first is more than 2 % off.
     - Every harvest run; ``tests/test_harvest_figures.py`` and ``tests/test_harvest_setup.py`` check the measurement.
   * - R6
     - Reset, TEST_FIRE or a loss of bias in mid-delivery turned the low-side switch on while its diode conducted, shorting VBATP at about 0.24 A.
     - high
     - A low-side switch turns on only while the diode on its own node is off (interlock in lh_drv).
     - ``drive`` bench (row ``drive_interlock``). The interlock sweep's six cases at slow, with the three signals stepped 0.5 us into each delivery, drew at most 2.9 mA out of the battery for under a nanosecond (doc/sweeps.md); the fast cases are pending (``interlock_bench``).
   * - R7
     - After its early trip the body diode lifts the node above VBAT again, which re-woke the comparator and let reverse current build for a whole off delay.
     - high
     - lh_dcmp latches its off decision until its own HOLD clears it, so each event has one on and one off edge.
     - ``dcmp`` bench (gate edges per event); rows ``reverse_charge`` and ``reverse_charge_mismatch``.
   * - R8
     - A 20 um2 input pair has 3.8 mV of random offset, more than the 2.5 mV of an early trip at 4.5 V, so a -1 sigma part opened 97 ns late.
     - high
     - A built-in offset of about 5 mV on a pair of 400 um2 a device, so the switch trips at 0.3 to 0.7 mA.
     - ``dcmp_trip`` bench, current ramps of 1.35 and 2.25 mA/us, eight slow seeds; row ``reverse_charge_mismatch``.
   * - R9
     - A ramp resistor in res_xhigh_po drifts by -10 % from 27 to 70 C, more than the whole timing allowance, and the trim barely reached the target at fast.
     - high
     - The ramp current is Vgs/R with R in res_high_po. The trim adds capacitor units and removes current units at once, which keeps every step under 5 % over the slow-to-fast RC spread.
     - ``oneshot`` bench at every corner (rows ``oneshot_reach``, ``oneshot_step``, ``oneshot_drift``); rows ``residual_high`` and ``residual_low``.
   * - R10
     - An off latch that could clear only at its next wake kept DONE high after one event in each polarity, and the chip stopped at the third peak.
     - high
     - The HOLD change is the acknowledgement: an off latch clears while its own HOLD is high, and reset raises both. ARMED is set only while END is low.
     - The sequencer testbench, whose DONE flags power up set and clear only on their own HOLD, over eight halves and a loss of bias; ``dcmp`` bench (DONE clears on HOLD).
   * - R11
     - A restart released at the start of the wrong half held a pin below ground for up to a half-cycle.
     - medium
     - A fourth flop, RESTART, set on every restart and cleared by the first END. While it is set, lh_peak crosses CP_PK's inputs and the sequencer fires on the first fall of PK.
     - The first event of every harvest run is a restart event; the sequencer testbench. In the restart sweep at slow the hold ending in the wrong half (case 16) delivered within 0.88 periods (doc/sweeps.md); the other cases and fast are not run yet (pending).
   * - R11a
     - With RESTART the pin still goes 10 to 50 mV below ground once per restart.
     - note
     - To be stated in the datasheet; a ground comparator on each pin would remove it at the cost of quiescent current.
     - No datasheet yet (pending).
   * - R12
     - One PK bounce after arming fired an event far from the peak, and some parts had PK low at equal inputs.
     - high
     - CP_PK's threshold follows ARMED, about 6 mV disarmed and 2 mV armed, so a bounce needs 4 mV of noise and PK is high at equal inputs.
     - ``peak`` bench thresholds at every corner and on eight slow seeds (row ``peak_armed_threshold``); the sequencer testbench with 3 mV peak-to-peak bursts of noise on CP_PK. The harvest run with a seeded noise source of CP_PK's own input noise is built but exceeds the bench's time limit, so it is not in CI (pending, ``noise_run``).
   * - R13
     - WIN reached only lh_drv, so an event that no diode delivered left FIRE high and the chip never fired again.
     - high
     - END, the OR of DONE_N, DONE_I and WIN, goes to the sequencer, and the one-shot resets when FIRE falls.
     - The sequencer testbench (an event with WIN and no DONE, then four more halves).
   * - R14
     - The interlock worked one way only: a reset just after OS turned SN on, and DN then turned on into it.
     - medium
     - The interlock is mutual: lh_dcmp turns its PMOS on only while the low-side gate of its node is low.
     - ``dcmp`` bench; the interlock sweep's cases 0 to 60 ns after OS falls are built but run only at fast, which is not run yet (pending, ``interlock_bench``).
   * - R15
     - With the old held switch opened abruptly after the new one clamps, 0.09 to 0.15 mA is still flowing in L_H, and the released pin rings with its own few pF from above VBAT down onto its junction. The first whole-chip run threw PZT to 4.3 V after its first event and fired no later peak.
     - high
     - lh_drv releases a held switch in two steps: a small diode-connected copy of the switch pulls the gate quickly to about 0.9 V, where the switch is still some tens of ohms, and a sink of 104 units of a bias reference then ramps the gate at about 80 mV/us. The conductance falls a decade every 1.3 to 1.6 us between 1 kohm and 1 Mohm at every corner, and the switch reaches 1 Mohm 6.8 to 7.4 us after the clamp. DONE now comes within 2 to 10 ns of the node falling back through VBAT, so the clamp lands before the node reaches ground.
     - ``drive`` bench at every corner (rows ``drive_release_fast`` and ``drive_release_slow``, microseconds per decade); ``dcmp`` bench (``done_delay_ns``); rows ``pin_undershoot_*`` on both harvest benches.
   * - R16
     - A gate computed from HOLD, OS and the hand-over lets the HOLD change that follows END cut the release short with a fast edge.
     - high
     - The strong pull-down of each low-side gate waits for a hold-low timer of about 100 us, started by the fall of its HOLD, so every fall of a HOLD takes the slow path. Only the end of OS, long after the timer, uses the fast edge.
     - ``drive`` bench, three hand-overs with the HOLD changing 0.1, 1 and 5 us into the release.
   * - R17
     - A restart frees a pin abruptly while the precharge rings through both switches, and a DONE that follows is an END with no event.
     - high
     - After a restart both switches stay on for 2.3 to 3.5 ms, timed by a bias unit into a gate capacitor against a VSS-referred drop across the bias's own poly, and END stays high through it; the free pin is then released through the slow path. A DONE cannot come outside an event any more (R20), and the sequencer ignores an END that ends no fire.
     - ``drive`` bench at 2.7 and 4.5 V (rows ``drive_restart_hold*``, ``drive_restart_release``); the restart sweep's 20 us reset inside a release (case 19 at slow) delivered normally from its third peak (doc/sweeps.md), and the rest of the sweep is pending (``restart_bench``).
   * - R18
     - A wrong-half restart pulls the pin onto its junction near -0.6 V for up to 10 us.
     - medium
     - To be stated in the datasheet.
     - Pending (``restart_bench``, ``datasheet``).
   * - R19
     - The energy table left out the precharge that each delivery leaves on C_PZT, part of which the release burns.
     - low
     - Counted by the harvest benches, which integrate the supply currents over a whole period.
     - ``harvest_1v2`` (rows ``harvest``, ``efficiency``).
   * - R20
     - With its node free for a half-cycle and its comparator unpowered, the ARM and DONE latches of lh_dcmp flipped together within one long simulator step, and the false DONE grounded a pin with no event.
     - high
     - Every latch of lh_dcmp is held cleared whenever no event is in progress (FIRE, stretched by 0.5 to 1.9 us, with its own HOLD low), so each has a single stable state between events. lh_seq toggles POL and clears RESTART only on an END that ends a fire.
     - ``dcmp_idle`` bench at every corner (row ``dcmp_idle``, node free for 5 ms, kicks on VSS, VBAT and the node, 50 us steps); the sequencer testbench with a stray END during a restart and between events.
   * - R21
     - With the sequencer as mapped kit cells in the whole chip, RESTART and POL flipped within one short step after a 50 us step, with their clocks quiet, so the chip acted as after an END and never fired at 0.35 V; at 4.5 V the flip gave the 0.1 us one-shot runt.
     - high
     - Both harvest benches run lh_seq through d_cosim. harvest_0v35 plays the inputs that the sequencer saw into the mapped netlist alone and counts its 1.8 V energy (R28). The replay met the same flip at ngspice's own tolerances and holds at a truncation tolerance of 1 and reltol = 1e-4.
     - ``harvest_0v35`` at every corner and on the slow seeds (``seq_vdd_nj``, and the run fails when a replayed output edge differs from d_cosim's); ``quiescent`` keeps the mapped netlist.
   * - R22
     - Every whole-chip operating point failed its first plain-Newton attempt on res_xhigh_po's body resistor, and the error line voided the trims of slow seeds 5, 7 and 8.
     - high
     - Every whole-chip deck sets ``noopiter``. Every bench fails when an operating point falls back to a transient one (the harvest benches read their logs, the plain decks run ``benches/op_check.py`` after each run).
     - The slow seeds of ``harvest_0v35`` at 2.7 and 4.5 V; ``tests/test_op_check.py``.
   * - R23
     - A harvest run took 8 to 14 CPU minutes, so CI could not land on a 2-core machine.
     - high
     - The sizing run is folded into the measured run (it stops after the first event, sets the drive and resumes), and the benches print the accepted steps of every ngspice run and of each phase. A project row holds a harvest run to 16,000 steps.
     - Rows ``harvest_steps`` and ``harvest_steps_low``; the CPU table of the CI run in doc/cpu.md.
   * - R24
     - The crossed restart decision at the first 0.35 V peak came 0.434 ms after it, and the figures left that peak out.
     - medium
     - Revised by R30.
     - As R30.
   * - R25
     - The trim run's widths moved by up to 1.3 % with idle fixture parts, so the chosen code followed the numerics.
     - medium
     - The trim deck runs at a truncation tolerance of 3, at which no width moved by more than 0.10 % when every tolerance was halved (0.38 % at 7).
     - Recorded in doc/failures.md ("Trim widths that followed the numerics").
   * - R26
     - A restart hold of 2 to 4 ms shorts C_PZT through L_H, so a drive that starts during it gives low first peaks.
     - high
     - The harvest drive starts 5.6 ms into the run, and the bench fails if lh_drv's hold is still on then. The hold also keeps END high, so no event can fire while both switches are held.
     - Both harvest benches (``hold_end_ms`` printed, the run fails if the hold outlasts the drive's start); ``drive`` bench rows on the hold length.
   * - R27
     - The restart and interlock cases are about 70 whole-chip runs, 200 to 290 CPU minutes at a harvest run's cost.
     - high
     - The full sweeps are make targets (``make sweeps``). The six interlock cases at slow and three of the 21 restart cases at slow have run and are recorded in doc/sweeps.md; the rest, and the short CI runs of their worst cases, do not exist yet. One CPU table covers every bench of CI.
     - Pending (``restart_bench``, ``interlock_bench``, ``sweep_rows``); doc/cpu.md.
   * - R28
     - A separate 1.8 V run with held inputs could not put the mapped netlist through an event, and the END race (END clocks POL while it clears FIRE) was settled only by Icarus.
     - high
     - The replay of R21. It found that race: in the mapped cells END's clear of FIRE reached the polarity flop before END's clock did, and POL never toggled. POL and RESTART are now clocked by the fall of FIRE, which only an END or a restart causes.
     - ``harvest_0v35`` replay at every corner and seed; the sequencer testbench.
   * - R29
     - A looser simulator setting judged on 1.2 V runs alone says nothing of the 0.35 V runs, where every latch flip so far happened.
     - medium
     - A looser setting is kept only where 1.2 V and 0.35 V runs at tt, slow and fast give the same events and POL sequence, pin minima within 2 mV and net energy within 1 % of the input energy (``scripts/compare_settings.py``).
     - The comparison runs in doc/failures.md ("Simulator settings of the harvest runs").
   * - R30
     - The figures left out the first peak after reset, so the restart event counted in no row.
     - high
     - start_delay_ms and missed take every peak of the run, the first after reset included, and restart_delay_ms prints the first alone. The peak bench's restart rows run at both tau ends and on the slow seeds.
     - Rows ``start_delay``, ``missed_peaks`` and their mismatch rows, ``harvest_restart_delay``, ``peak_restart_delay*``.
   * - R31
     - The bench took abs() of the precharge after the first event and sized the drive 11 mV short when the precharge kept the first peak's sign.
     - medium
     - The drive is sized in the run from the signed voltage on C_PZT at the stop.
     - ``tests/test_harvest_setup.py`` (a known answer with each sign); every harvest run's 2 % peak check.
   * - R32
     - At 4.5 V DONE rose while the node still rode the body diode at VBAT + 0.72 V, because the node's step kicked the gate of the small copy of M1.
     - high
     - DONE comes from a pair of its own on VBAT, whose gate the node's step does not move, and reads high above about VBAT + 20 mV.
     - ``dcmp`` bench with the node held on the body diode at VBAT + 0.75 V at 2.7 and 4.5 V; rows ``pin_undershoot_low*`` at 4.5 V.
   * - R33
     - At 4.5 V and 0.35 V peaks the controller spent about 0.62 nJ an event, most of it crossbar current at the arming crossing and the ARMED up-shifter's spike.
     - medium
     - CP_PK's output regenerates through a limited hysteresis and a current-limited first inverter; the up-shifters' output inverters are smaller. The harvest bench prints the battery-side energy of each event and between events.
     - ``peak`` and ``shifters`` benches (energy per crossing at 2.7 and 4.5 V); ``harvest_0v35`` (``event*_vbat_nj``, ``between_vbat_nj``).
   * - R34
     - The restart events came 0.43 to 0.56 ms after the first peak.
     - high
     - Once the sensed pin has risen about 75 mV, a detector powered only during RESTART adds diode units to CP_PK's load, which makes the crossed threshold about 2 mV early, as in a normal fire. In the wrong half the pin never rises, and the late threshold stays.
     - Rows ``peak_restart_delay*`` (both tau ends, slow seeds) and ``harvest_restart_delay``. The restart clamp that speeds the crossed decision acts only once the pin has risen, because switched by RESTART it held the decision 12 to 19 mV from its trip point at rest and fired at the end of the restart hold at fast (rows ``peak_restart_rest*``).
   * - R35
     - A reset, test or loss of bias arriving with END already high left FIRE and ARMED unknown in the RTL view.
     - low
     - Both flops take the fall of run_n and the rise of END as clear events.
     - Row ``sequencer_reset_end_high``.
   * - S2
     - The drain junctions of DN and DI are emitters of vertical PNPs to the substrate, which the MOS models omit, so body-diode current was all credited to the battery.
     - high
     - lh_power carries the PDK's vertical PNP under each PMOS drain, scaled to the drain area (11 emitters of 11.56 um2 each), so the harvest figures include the substrate loss.
     - ``harvest_1v2`` and ``harvest_0v35`` (rows ``net_energy_low``, ``efficiency``).
