# leeharv

leeharv is a SKY130 hard macro that charges a 2.7 to 4.5 V battery from a piezoelectric transducer, with no rectifier and a single off-chip inductor. The transducer (20 nF) and the inductor (2 mH, 5 ohm) sit in series between the pins PZT and LX. During each half of the vibration one pin is grounded and the other follows the transducer. At the voltage peak the second pin is grounded too, for a quarter LC period, so that C_PZT empties into the inductor. The pin is then released and the inductor pushes its current into the battery through a synchronous diode, a PMOS switch driven by a common-gate comparator that wakes only for its own delivery. Both polarities are harvested, and neither pin is driven below ground. At 0.35 V peaks the net is positive with a 2.7 V battery but negative with a 4.5 V one (1.04 and -0.84 nJ a cycle at tt in the CI run of 83fd08b; at 4.5 V also -2.30 nJ at fast and -0.60 to -0.67 nJ on the four slow seeds that gave a figure), because the controller's energy per event grows with the battery voltage (doc/energy.md).

Every analog cell is a hand-written SPICE subcircuit on the PDK's devices. The phase sequencer is synthesisable SystemVerilog, simulated inside ngspice through d_cosim and Icarus in the whole-chip runs. Its mapped sky130_fd_sc_hd netlist runs in the quiescent bench, and at 0.35 V peaks it is replayed alone with the inputs that the sequencer saw in the chip, so that its 1.8 V energy is counted. After a reset, a test fire or a loss of bias both switches stay on for 2 to 4 ms before the free pin is released.

## Block diagram

```
 off chip:  PZT o--[ C_PZT 20 nF || i_PZT 100 Hz ]--+--[ L_H 2 mH, 5 ohm ]--o LX

 PZT --+-- S1 to VSS  <-- lh_drv               lh_power: S1, SN (nfet_g5v0d10v5)
       +-- DI to VBATP <-- lh_dcmp (PZT) --+              DN, DI (pfet_g5v0d10v5)
 LX  --+-- SN to VSS  <-- lh_drv          |
       +-- DN to VBATP <-- lh_dcmp (LX) --+--DONE--> lh_drv --END--> lh_lsdn --> lh_seq
 PZT, LX --> lh_peak (sense mux, RC copy, CP_PK) --PK--> lh_lsdn --> lh_seq
 lh_bias --> lh_peak;  BIAS_OK --> lh_lsdn --> lh_seq
 TRIM[3:0] --> lh_lsup --> lh_oneshot --OS, WIN--> lh_drv;  OS --> lh_lsdn --> TEST_OUT
 lh_seq (1.8 V, no clock) --S1_HOLD, SN_HOLD, FIRE, ARMED, RESTART--> lh_lsup --> battery side
```

## Results

The table below is written by `scripts/results_table.py` from the report of the sign-off run named in its first line. lh_dcmp, the two synchronous-diode comparators with their latches and gate drivers, is drawn, and every bench runs both of them from its extracted netlist (device parasitics and wiring capacitance, no resistance); every other cell runs from its schematic. signoff marks a figure "on the schematic" while any cell of its bench runs from a schematic, and its notes name those cells; lh_dcmp is never among them, so the efficiency and reverse-charge rows are judged on the extracted comparators. Rows that are not met are listed, with their reasons, in signoff/pending.

<!-- results begin -->
Run: `signoff run signoff/leeharv.toml` on commit 83fd08b, verdict OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| net energy into the battery per vibration cycle, 1.2 V peaks, 3.6 V battery, transistors | at least 0 | 23.183 | nJ | tt vdd=3.6 | 23.183 | 23.183 | met on the schematic |
| net energy into the battery per vibration cycle, 1.2 V peaks, 3.6 V battery, transistors | at least 0 | 21.698 | nJ | fast vdd=3.6 | 21.698 | 23.299 | met on the schematic |
| net energy per cycle over 1/2 C_PZT Vpeak^2 per peak, 1.2 V peaks, 3.6 V battery, both rails, extracted comparators | at least 60 | 76.597 | % | fast vdd=3.6 | 76.597 | 81.334 | met on the schematic |
| stretch goal at the typical corner, transistors | at least 75 | 81.285 | % | tt vdd=3.6 | 81.285 | 81.285 | met on the schematic (stretch) |
| net energy per cycle, 0.35 V peaks, 2.7 V battery, both rails counted, transistors | at least 0 | 0.49484 | nJ | fast vdd=2.7 | 0.49484 | 1.1159 | met on the schematic |
| C_PZT voltage left after energizing, share of its peak, 1.2 V peaks | at most 20 | 3.8888 | % | slow vdd=3.6 | 1.012 | 3.8888 | met on the schematic |
| C_PZT voltage left after energizing, share of its peak, 0.35 V peaks | at most 20 |  | % |  |  |  | not measured |
| energizing start after each transducer peak, 0.35 V peaks | at most 0.5 |  | ms |  |  |  | not measured |
| peaks with no energizing start within 0.5 ms, 0.35 V peaks | at most 0 |  |  |  |  |  | not measured |
| energizing start after each peak, 0.35 V peaks, mismatch at slow, 2.7 V, 0 C | at most 0.5 | 0.33549 | ms | slow vdd=2.7 sample 3 | 0.198 | 0.33549 | met on the schematic |
| missed peaks, 0.35 V peaks, mismatch at slow, 2.7 V, 0 C | at most 0 | 0 |  | slow vdd=2.7 sample 1 | 0 | 0 | met on the schematic |
| charge pulled back from the battery at diode turn-off over forward charge, 0.35 V peaks, extracted comparators | at most 2 |  | % |  |  |  | not measured |
| reverse charge, 0.35 V peaks, mismatch at slow, 0 C, extracted comparators | at most 2 |  | % |  |  |  | not measured |
| supply current between events, VBAT, VBATP and VDD together, 3.6 V, 27 C | at most 40 | 32.776 | nA | tt vdd=3.6 | 32.776 | 32.776 | met on the schematic |
| bias settled after the supply ramp | at most 5 | 0.52963 | ms | slow | 0.30968 | 0.52963 | met on the schematic |
| real-number model against transistors, net energy per cycle, 1.2 V peaks, 3.6 V battery | at most 10 |  | % |  |  |  | not measured |
| self-checking sequencer bench around the model, Icarus | at most 0 |  |  |  |  |  | not measured |
| sequencer outputs that are unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing, DRC and antenna violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| lowest PZT voltage after the first event, 1.2 V peaks | at least -0.1 | -0.0088499 | V | fast vdd=3.6 | -0.0088499 | -0.0076504 | met on the schematic |
| lowest LX voltage after the first event, 1.2 V peaks | at least -0.1 | -0.0088548 | V | fast vdd=3.6 | -0.0088548 | -0.007665 | met on the schematic |
| lowest PZT voltage after the first event, 0.35 V peaks | at least -0.1 |  | V |  |  |  | not measured |
| lowest LX voltage after the first event, 0.35 V peaks | at least -0.1 |  | V |  |  |  | not measured |
| accepted time steps of all ngspice runs of one 1.2 V harvest run (trim and run) | at most 16000 | 39122 |  | slow vdd=3.6 | 35013 | 39122 | missed on the schematic |
| accepted time steps of all ngspice runs of one 0.35 V harvest run (trim, run and sequencer replay) | at most 16000 |  |  |  |  |  | not measured |
| energizing start after the first peak after reset, 0.35 V peaks | at most 0.35 |  | ms |  |  |  | not measured |
| the same, mismatch at slow, 2.7 V | at most 0.35 | 0.33549 | ms | slow vdd=2.7 sample 3 | 0.13151 | 0.33549 | met on the schematic |
| self-checking sequencer testbench in a behavioural harvester, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| reset test with END high from time zero through a reset pulse and the restart hold, PK moving in the hold: failed checks, unknown outputs and moves of RESTART or POL with no fire, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| low-side gate fall into lh_power at the end of energizing | at most 20 | 1.1627 | ns | tt | 0.80039 | 1.1627 | met on the schematic |
| released switch, time per decade of conductance from 1 kohm to 1 Mohm, fastest of three hand-overs with the HOLD changing 0.1, 1 and 5 us into them | at least 1 | 1.2067 | us | fast | 1.2067 | 1.3333 | met on the schematic |
| the same, slowest of the three | at most 2 | 1.3513 | us | slow | 1.217 | 1.3513 | met on the schematic |
| restart hold: both switches on after a restart, from the fall of SN_HOLD to the hold's end (design review R17), at both ends of the battery range | at least 2, at most 4 | 2.2959 | ms | fast vdd=4.5 | 2.2959 | 3.5133 | met on the schematic |
| both gates stay above 90 % of the battery through the restart hold | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| END stays high through the restart hold, so the sequencer waits for it | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the free pin after the restart hold, time per decade of conductance, through the slow release | at least 1, at most 2 | 1.3023 | us | fast | 1.3023 | 1.5317 | met on the schematic |
| S1 stays off while DI conducts, and turns on after | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| S1 and SN on-resistance, gate at the battery | at most 3 | 2.4848 | ohm | slow | 2.1256 | 2.4848 | met on the schematic |
| S1 and SN on-resistance at the fast corner's 70 C with the battery at 2.7 V, a crossing that 18 fingers missed | at most 3 | 2.8688 | ohm | fast vdd=2.7 | 2.8688 | 2.8688 | met on the schematic |
| DN and DI on-resistance, gate at ground | at most 20 | 17.57 | ohm | slow | 12.639 | 17.57 | met on the schematic |
| no ON or DONE during a 10 us energizing pulse with 2 ns low-side edges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| gate edges of the diode switch per event (one on, one off) | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| node above the battery to switch on | at most 50 | 44.25 | ns | slow | 11.88 | 44.25 | met on the schematic |
| DONE rises after the event and clears on HOLD | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| latch, ON or DONE edges of an unpowered comparator with its node free for 5 ms, FIRE low, kicks on VSS, VBAT and the node, long steps | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| switch current at the off decision, current falling at 2.25 mA/us, before the reversal | at least 0 | 0.16251 | mA | slow | 0.16251 | 0.69759 | met on the schematic |
| the same, mismatch at slow | at least 0 | 0.12909 | mA | slow sample 3 | 0.12909 | 0.20126 | met on the schematic |
| PK rise against the peak of a (1 - cos) half at 0.35 V, nominal tau | at least -0.5, at most 0.5 | 0.16399 | ms | slow | -0.006899 | 0.16399 | met on the schematic |
| the same at tau = 0.136 ms | at least -0.5, at most 0.5 | -0.12368 | ms | tt | -0.12368 | -0.032108 | met on the schematic |
| the same at tau = 0.274 ms | at least -0.5, at most 0.5 | 0.20919 | ms | fast | 0.15984 | 0.20919 | met on the schematic |
| PK rise against the peak, mismatch at slow | at least -0.5, at most 0.5 | 0.26525 | ms | slow sample 3 | 0.13547 | 0.26525 | met on the schematic |
| armed threshold above zero, so PK is high at equal inputs, mismatch at slow | at least 0 | 1.0206 | mV | slow sample 3 | 1.0206 | 3.4777 | met on the schematic |
| with RESTART set, PK falls within 0.35 ms of the peak at the nominal and both end taus | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| crossed restart decision against the first peak, nominal tau, the pin falling after the peak at 0.75 of its rise | at least -0.35, at most 0.35 | 0.21308 | ms | slow | -0.079585 | 0.21308 | met on the schematic |
| the same at tau = 0.136 ms | at least -0.35, at most 0.35 | -0.12193 | ms | fast | -0.12193 | -0.040875 | met on the schematic |
| the same at tau = 0.274 ms | at least -0.35, at most 0.35 | 0.23808 | ms | slow | 0.15748 | 0.23808 | met on the schematic |
| restart decision at tau = 0.274 ms, mismatch at slow | at least -0.35, at most 0.35 | 0.28829 | ms | slow sample 6 | 0.14871 | 0.28829 | met on the schematic |
| restart decision at tau = 0.136 ms, mismatch at slow | at least -0.35, at most 0.35 | -0.2113 | ms | slow sample 3 | -0.2113 | 0.038085 | met on the schematic |
| restart in the wrong half: PK falls with the sensed pin below ground, and within 100 mV of it, mismatch at slow | at least -100, at most 0 | -13.449 | mV | slow sample 3 | -21.808 | -13.449 | met on the schematic |
| with RESTART set and the pin at rest, no fall of PK through a bias dip and a 30 mV ring, at 2.7 and 4.5 V | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the same, mismatch at slow | at most 0 | 0 |  | slow sample 1 | 0 | 0 | met on the schematic |
| bias settled after 1 us, 100 us and 10 ms battery ramps and after a 1 ms dip to 1 V, the latest | at most 5 | 0.52963 | ms | slow | 0.30968 | 0.52963 | met on the schematic |
| 9.93 us inside the trim range with a step of margin at each end | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| largest step between adjacent trim codes | at most 5 | 4.7756 | % | slow | 4.5507 | 4.7756 | met on the schematic |
| width error over 0 and 70 C and 2.7 and 4.5 V at the code trimmed at 27 C and 3.6 V | at most 5 | 4.0359 | % | fast | 2.1398 | 4.0359 | met on the schematic |
<!-- results end -->

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| PZT | analog | to VBAT | transducer terminal, switched by S1 and DI |
| LX | analog | to VBAT | inductor terminal, switched by SN and DN |
| VBATP | supply | battery | sources and wells of DN and DI |
| VBAT | supply | battery | controller, drivers and bias |
| VDD | supply | 1.8 V always-on | sequencer and level-shifter low sides |
| VSS | ground | | |
| RESET_N | input | VDD | low holds both pins at ground |
| TRIM[3:0] | input | VDD | one-shot code, 0 shortest |
| TEST_FIRE | input | VDD | while high, fires the one-shot and holds both switches |
| TEST_OUT | output | VDD | the one-shot pulse |

## Using it

On a fresh machine of the project's kind (ngspice 45 with its Icarus bridge, Icarus Verilog, Yosys, the sky130A PDK under PDK_ROOT and the `signoff` command installed), two commands do all the set-up and the work. Check the project out under a path with no capital letters: ngspice lowercases its netlists, and the d_cosim model would not find the sequencer's Icarus image. Every deck in which lh_dcmp delivers with free time steps, as in the harvest benches, runs with `.option trtol=1 chgtol=1e-16`: at looser settings, ngspice's defaults among them, its latches flip within one step and the delivery fails (doc/failures.md, "Simulator settings of the harvest runs"). The judged runs of the cell's own event bench hold the step to 1 ns instead.

| Command | What it does |
|---|---|
| `make harvest` | installs the Python packages, builds the sequencer, draws lh_dcmp and runs the whole chip at 1.2 V peaks at the typical corner, printing its figures and the steps of each phase (the run took 1,125 CPU seconds, about 19 minutes, in the CI run of 83fd08b) |
| `make check` | the test command that CI runs: the project's own tests (pytest, the sequencer testbenches in Icarus), then `signoff run` whole on every configuration in signoff/, then the CPU of each bench and signoff/pending |
| `make crossings` | each cell's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.md) |
| `make layout` | draws lh_dcmp with Magic from the PDK's device generators (build/layout/lh_dcmp.gds); `make layout-check` runs its DRC and LVS, `make layout-extract` its extraction and `make layout-image` writes doc/lh_dcmp.png |
| `make sweeps` | the restart and interlock sweeps of the design review on the whole chip, outside CI (run in part, at slow only: doc/sweeps.md and signoff/pending) |

The production trim is the same procedure that the harvest benches run: at 27 C and 3.6 V, TEST_FIRE is raised once per TRIM code, TEST_OUT is timed for each, and the code nearest 9.93 us is kept. TEST_FIRE is held high for longer than the widest one-shot (22 us in the harvest bench), because lh_oneshot resets its ramp when FIRE falls and TEST_OUT ends when TEST_FIRE falls; a shorter strobe would time itself, not the one-shot.

## Sign-off

The project needs `signoff`, the installed sign-off command; it runs every bench at the typical, slow and fast corners, with fixed-seed mismatch where the specification asks for it, and judges each figure against the locked limits in signoff/leeharv.limits.toml and the project's own rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Layout

lh_dcmp is drawn by layout/lh_dcmp.tcl, a Magic script that places every device from the PDK's own generators, with its guard ring, in four rows that face two routing channels. The input pair, M1 and M2 of four units each, sits in one row in the order ABBA ABBA between two dummies, and the matched sinks are interleaved the same way. It is DRC clean in Magic and in KLayout with the kit's decks, matches spice/lh_dcmp.spice in Netgen, and is extracted for capacitance only. signoff/lh_dcmp.toml judges all three and one row on the extracted cell alone (the trip before the current reverses at 2.25 mA/us), and its planted fault widens the track of the gain node, which DRC and LVS pass and that row catches. No GDS or extracted netlist is committed.

![lh_dcmp](doc/lh_dcmp.png)

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, the top level leeharv.spice, and the d_cosim wrapper of the sequencer |
| rtl/ | lh_seq.sv, the sequencer |
| benches/ | ngspice decks of every bench, and the harvest bench driver with its measurements |
| scripts/ | synthesis of the sequencer and its SPICE netlist, the results table, the CPU table of a run and the comparison of simulator settings |
| crossings/ | the configuration and script of the crossing runs |
| layout/ | the Magic script that draws lh_dcmp and the script that writes its picture |
| sweeps/ | the configuration, script and summary of the restart and interlock sweeps |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, the sequencer testbenches (in a behavioural harvester, and a reset with END held high) and the planted faults |
| doc/ | the design review, the design failures met so far, the crossings, the energy budget as measured, the recorded attempts on rows out of reach, the CPU of the CI run and the picture of lh_dcmp |
