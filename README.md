# leeharv

leeharv is a SKY130 hard macro that charges a 2.7 to 4.5 V battery from a piezoelectric transducer, with no rectifier and a single off-chip inductor. The transducer (20 nF) and the inductor (2 mH, 5 ohm) sit in series between the pins PZT and LX. During each half of the vibration one pin is grounded and the other follows the transducer. At the voltage peak the second pin is grounded too, for a quarter LC period, so that C_PZT empties into the inductor. The pin is then released and the inductor pushes its current into the battery through a synchronous diode, a PMOS switch driven by a common-gate comparator that wakes only for its own delivery. Both polarities are harvested, and neither pin is driven below ground.

Every analog cell is a hand-written SPICE subcircuit on the PDK's devices. The phase sequencer is synthesisable SystemVerilog, simulated inside ngspice through d_cosim and Icarus, and as its mapped sky130_fd_sc_hd netlist where its 1.8 V leakage matters.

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

The table below is written by `scripts/results_table.py` from the report of the sign-off run named in its first line; every figure comes from transistor-level schematics (no layout is drawn yet). Rows that are not met are listed, with their reasons, in signoff/pending.

<!-- results begin -->
No sign-off run has been recorded yet.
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
| TEST_FIRE | input | VDD | fires the one-shot once and holds both switches |
| TEST_OUT | output | VDD | the one-shot pulse |

## Using it

On a fresh machine of the project's kind (ngspice 45 with its Icarus bridge, Icarus Verilog, Yosys, the sky130A PDK under PDK_ROOT and the `signoff` command installed), two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make harvest` | installs the Python packages, builds the sequencer and runs the whole chip at 1.2 V peaks at the typical corner, printing its figures (about 6 CPU minutes) |
| `make check` | the test command that CI runs: the project's own tests (pytest, the sequencer testbench in Icarus), then `signoff run signoff/leeharv.toml` whole, then it prints signoff/pending |

The production trim is the same procedure that the harvest benches run: with TEST_FIRE pulsed once per code at 27 C and 3.6 V, TEST_OUT is timed for every TRIM code, and the code nearest 9.93 us is kept.

## Sign-off

The project needs `signoff`, the installed sign-off command; it runs every bench at the typical, slow and fast corners, with fixed-seed mismatch where the specification asks for it, and judges each figure against the locked limits in signoff/leeharv.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, the top level leeharv.spice, and the d_cosim wrapper of the sequencer |
| rtl/ | lh_seq.sv, the sequencer |
| benches/ | ngspice decks of every bench, and the harvest bench driver with its measurements |
| scripts/ | synthesis of the sequencer and its SPICE netlist, the results table |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, the sequencer testbench and the planted faults |
| doc/ | the design review and the design failures met so far |
