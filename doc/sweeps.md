# Restart and interlock sweeps

Two findings of the design review are about what the chip does when a control input changes in the middle of its work. A reset, a TEST_FIRE or a loss of BIAS_OK during a delivery once shorted VBATP to VSS (R6, R14), and a restart released at the wrong moment once put a pin on its junction or left the harvester idle (R4, R11, R17, R18). Neither can be seen in the harvest benches, which never touch the control pins after the first reset, so both get a sweep of whole-chip runs. The sweeps are too long for CI and are run by hand.

Every run is one case of a command bench in sweeps/leeharv_sweeps.toml, which has the same cells and corners as the sign-off configuration. A case powers up the chip with a fixed trim code, releases RESET_N at 0.3 ms and drives the transducer at 1.2 V peaks. The trim codes (2 at slow, 7 at tt, 13 at fast) are those that the harvest bench's trim search finds at 27 C and 3.6 V on each process corner.

| Command | What it runs |
|---|---|
| `make interlock-sweep` | the interlock sweep, 24 cases at fast and 6 at slow |
| `make restart-sweep` | the restart sweep, 21 cases at slow and at fast |
| `make sweep-trims` | the trim search at slow and fast, to check the fixed codes |
| `signoff sim sweeps/leeharv_sweeps.toml BENCH --corner C --at case=N,M -j 2 --out DIR` | chosen cases of one bench |
| `python3 sweeps/summary.py DIR BENCH COLUMN ...` | the table of a finished sweep |

## Interlock sweep

The drive starts after the restart hold (5.0 ms at slow). The run stops when the one-shot has fallen after its first or second pulse, places the step a fixed time later and goes on for 1 ms. The stepped signal then stays asserted. BIAS_OK is an internal node of lh_bias, so the bench pulls it to VSS through a 100 ohm switch.

The case number is 8 × signal + 2 × timing + event:

| Field | Values |
|---|---|
| signal | 0 RESET_N low, 1 TEST_FIRE high, 2 BIAS_OK forced low |
| timing | 0 for 0.5 us after OS falls, 1 to 3 for 0, 30 and 60 ns after |
| event | 0 for the first (positive) event, 1 for the second (negative) one |

| Figure | Meaning |
|---|---|
| step_after_os_ns | time from the fall of OS to the step |
| vbatp_peak_ma | largest VBATP current from 1 us before OS falls to 150 us after the step |
| inductor_peak_ma | largest inductor current in the same window |
| vbatp_over_inductor | ratio of the two |
| vbatp_after_step_ma | largest VBATP current from the step on |
| vbatp_out_peak_ma | largest current drawn out of the battery through VBATP |
| reverse_nc | charge drawn out of the battery through VBATP |
| min_pzt_v, min_lx_v | lowest pin voltages after the step |

Timing 0 is the case of R6, which asks for the peak VBATP current and the reverse charge at slow and fast. Timings 1 to 3 are the cases of R14, at fast only, whose rule is that the VBATP current must stay below the inductor current. A short through DN and SN draws current out of the battery, while the diode alone can never carry more than the inductor current into it. We therefore judge a case against the current drawn out of the battery (vbatp_out_peak_ma below inductor_peak_ma) and against R6's failure of about 0.24 A and 65 to 90 nJ.

vbatp_peak_ma is not a figure of the step at slow. Its window opens before the delivery starts, and at slow the delivering pin (LX in the first event, PZT in the second) rises to about 3.58 V, 0.88 V above the battery, and stays there for about 30 ns before its diode switch turns on. The switch then discharges the pin's capacitance into VBATP at up to 19 mA within a nanosecond. This happens in every delivery at slow, 0.5 us before the step, so vbatp_over_inductor is 4.6 to 5.0 in every case without saying anything about the interlock. At the step itself, in case 0 for example, DN opens and SN closes within about 0.3 ns of each other. LX jumps from 2.75 V to 3.09 V and collapses to ground, and 2.9 mA flows out of the battery for a fraction of a nanosecond. That overlap carries under 1 pC, a few picojoules, against R6's 0.24 A and 65 to 90 nJ.

## Restart sweep

A case drives the transducer from the start, holds RESET_N low or TEST_FIRE high until 1 ms and releases it. The restart hold then keeps both switches on for 2 to 4 ms, and the run watches 1.5 periods after the release.

| Case | Signal | Release |
|---|---|---|
| 0 to 7 | RESET_N | at drive phase 45 × case degrees |
| 8 to 15 | TEST_FIRE | at drive phase 45 × (case − 8) degrees |
| 16, 17 | RESET_N, TEST_FIRE | timed so that the hold ends as the free pin's wrong half starts |
| 18 to 20 | RESET_N | low for 5, 20 or 100 us, 1 us into the release of the first event |

| Figure | Meaning |
|---|---|
| hold_ms | restart hold, from the release to its end |
| release_phase_deg | drive phase at the end of the hold |
| first_delivery_periods | time from the release to the first event that delivers more than 0.3 nC, in drive periods |
| events, empty_events | one-shot pulses after the release, and those that delivered 0.3 nC or less |
| pol_edges, pol_sequence | changes of the sequencer's polarity after the release, with their times |
| min_pzt_v, min_lx_v | lowest pin voltages from the release on |

The needs are those of the design review. The first delivery must come within 1.5 periods (R4). The lowest pin voltage must stay near ground, with about −0.6 V for up to 10 us once per wrong restart (R11, R18). After a reset inside a release the polarity must follow the events, with no END that toggles POL without an event (R17).

## Results at slow

The runs were made from a clone of ab17326. The interlock sweep:

```
signoff sim sweeps/leeharv_sweeps.toml interlock --corner slow --at case=0,1,8,9,16,17 -j 2 --out /work/runs/c-interlock-slow
python3 sweeps/summary.py /work/runs/c-interlock-slow interlock step_after_os_ns vbatp_peak_ma inductor_peak_ma vbatp_over_inductor vbatp_after_step_ma vbatp_out_peak_ma reverse_nc min_pzt_v min_lx_v steps cpu_s
```

| Case | Signal | Event | Step after OS falls (ns) | VBATP peak from 1 us before OS falls (mA) | Inductor peak (mA) | Ratio | VBATP peak from the step (mA) | Out of the battery, peak (mA) | Reverse charge (pC) | Lowest PZT (mV) | Lowest LX (mV) | Steps | CPU (s) | R6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET_N | first | 500.0 | 18.12 | 3.67 | 4.94 | 5.38 | 2.88 | 0.87 | −7.7 | −6.9 | 10,319 | 231 | pass |
| 1 | RESET_N | second | 500.0 | 18.99 | 4.13 | 4.60 | 5.79 | 2.91 | 0.88 | −8.0 | −8.7 | 18,536 | 434 | pass |
| 8 | TEST_FIRE | first | 500.0 | 18.21 | 3.67 | 4.97 | 5.38 | 2.88 | 0.87 | −7.7 | −6.9 | 11,536 | 327 | pass |
| 9 | TEST_FIRE | second | 500.0 | 19.00 | 4.13 | 4.60 | 5.79 | 2.91 | 0.88 | −8.1 | −8.7 | 19,718 | 528 | pass |
| 16 | BIAS_OK | first | 500.0 | 18.22 | 3.67 | 4.97 | 5.38 | 2.88 | 0.87 | −7.7 | −6.9 | 12,429 | 298 | pass |
| 17 | BIAS_OK | second | 500.0 | 19.00 | 4.13 | 4.60 | 5.79 | 2.91 | 0.88 | −8.0 | −8.7 | 20,567 | 486 | pass |

Each case passes R6: the current drawn out of the battery stays below the inductor peak, and the reverse charge is under 1 pC. The ratio column fails R14's rule as it is written, for the reason given above, and R14's own cases (0 to 60 ns after OS falls) are run at fast only. The three signals give the same figures to within 0.1 mA. The runs took 10,319 to 20,567 accepted steps and 231 to 528 CPU seconds, two at a time beside other work.

The restart sweep, on the cases that fitted:

```
signoff sim sweeps/leeharv_sweeps.toml restart --corner slow --at case=16,19,2,12 -j 2 --out /work/runs/c-restart-slow
python3 sweeps/summary.py /work/runs/c-restart-slow restart hold_ms release_phase_deg first_delivery_periods events empty_events pol_edges min_pzt_v min_lx_v steps cpu_s
```

| Case | Release | Hold (ms) | Phase at the hold's end (deg) | First delivery (periods) | Events | Empty | POL edges | Lowest PZT (V) | Lowest LX (V) | Steps | CPU (s) | Needs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | RESET_N at 90 degrees | 3.316 | 209.4 | 0.778 | 3 | 1 | 3 | −0.010 | −0.062 | 26,910 | 745 | pass (R4) |
| 16 | RESET_N, wrong half | 3.317 | 173.0 | 0.878 | 3 | 1 | 3 | −0.010 | −0.527 | 28,903 | 749 | pass (R4, R11, R18) |
| 19 | RESET_N low for 20 us in a release | 3.158 | | 0.995 | 4 | 2 | 5 | −0.075 | −0.068 | 41,392 | 1,057 | pass (R4, R17) |

In case 16 the hold ends at 4.317 ms, the chip fires at 4.872 ms on the wrong half, no diode conducts, and WIN swaps the pins. LX is below −0.1 V for 5.3 us in all, at most −0.527 V, once. The next two peaks deliver 4.38 and 5.66 nC, and POL changes once after each event (4.895, 9.796 and 14.803 ms).

Case 2 behaves like case 16, because its hold also ends in the wrong half (at 209 degrees). The empty event at 4.414 ms swaps the pins, and the next peaks deliver 3.74 and 5.44 nC.

In case 19 the first event delivers at 10.29 ms, RESET_N goes low at 10.307 ms for 20 us, and the hold ends at 13.485 ms. The chip then makes its wrong-half restart event at 13.554 ms, empty, as in case 16. The peak at 15.27 ms delivers only 0.12 nC, because the hold has shorted C_PZT and the pin reaches only about 0.21 V by then, and the peaks at 20.28 and 25.28 ms deliver 4.34 and 5.65 nC. Every POL edge follows the END of an event, and neither pin goes below −0.075 V.

## Trim code at slow

`signoff sim sweeps/leeharv_sweeps.toml trim --corner slow -j 1 --out /work/runs/c-trim-slow` at ab17326 printed trim_code = 2 and trim_width_us = 9.7912, the fixed code that the sweeps use at slow. The run took 183 s. The code at fast was not checked.

## Not run yet

The fast corner was not run. Every whole-chip run at fast currently fires a restart event at the end of the restart hold, before the drive starts, so the first peak finds the chip in the wrong half. That leaves the 24 interlock cases at fast, among them all the cases of R14, and the 21 restart cases at fast. The tt corner is not part of either sweep.

Of the restart sweep at slow, only cases 2, 16 and 19 were run. Case 12 (TEST_FIRE released at 180 degrees) was started in the same command and stopped unfinished, and cases 0, 1, 3 to 11, 13 to 15, 17, 18 and 20 were not started. Each restart run takes 745 to 1,057 CPU seconds at slow, so the remaining 18 cases need about four hours of CPU.

The restart decision of lh_peak is being changed, so the restart results above describe ab17326 only and must be run again after that change.
