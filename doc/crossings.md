# Crossings

The corners of the sign-off run move process, passives, supply and temperature together. The
specification also asks for the crossings of its ranges, so each cell's shortest bench was run
once at four more corners, outside CI:

| Corner | Transistors | Resistors and capacitors | Battery | 1.8 V rail | Temperature |
|---|---|---|---|---|---|
| slow_cold | ss | high | 2.7 V | 1.62 V | 0 C |
| fast_hot_low | ff | low | 2.7 V | 1.62 V | 70 C |
| ss_passives_low | ss | low | 2.7 V | 1.62 V | 0 C |
| ff_passives_high | ff | high | 4.5 V | 1.98 V | 70 C |

The corners, benches and rows are in crossings/leeharv_crossings.toml, which is kept out of
signoff/ so that CI does not run it. `make crossings` runs them all (crossings/run.sh, output in
build/crossings); `crossings/run.sh OUT peak` runs one bench. The rows are those of the
sign-off configuration for the same benches, without mismatch, plus the plan budgets that the
benches print (drive turn-on, switch-node capacitance, CP_PK decision time, shifter static
current). All figures are from the schematic.

## Runs

The cells lh_power, lh_dcmp and lh_drv were run from a clone of the main branch at ecf3ce5,
with `crossings/run.sh OUT power dcmp_trip drive`. lh_drv was run again at bc0f57c, after its
release sinks were rebuilt, with `crossings/run.sh OUT drive`; the lh_drv rows below give both. The cells lh_peak, lh_oneshot, lh_lsup,
lh_lsdn and lh_bias were run at ff3c4d9 with `crossings/run.sh OUT peak oneshot shifters startup
startup_ramps`. lh_lsdn has no bench of its own and is covered by the shifters bench.

## Results

Only the rows that miss, or that sit within 10 % of their limit, are listed in full. Every other
row of the table below was met at all four corners.

| Cell | Case | Figure | Limit | Result |
|---|---|---|---|---|
| lh_power | fast_hot_low | power.r_s1_ohm | at most 3 ohm | 3.028 ohm, missed |
| lh_power | slow_cold, ss_passives_low | power.r_s1_ohm | at most 3 ohm | 2.623 ohm |
| lh_power | all | power.r_dn_ohm | at most 20 ohm | 12.6 to 18.7 ohm |
| lh_power | all | power.c_lx_pf | at most 15 pF | 0.75 to 0.79 pF |
| lh_dcmp | all | dcmp_trip.trip_ma_2p25 | at least 0 mA | 0.071 to 0.568 mA |
| lh_dcmp | all | dcmp_trip.trip_ma_1p35 | at least 0 mA | 0.398 to 0.759 mA |
| lh_drv | fast_hot_low | drive.release_dec_max_us | at most 2 us | 2.077 us, missed (ecf3ce5); 1.865 us (bc0f57c) |
| lh_drv | ff_passives_high | drive.release_dec_max_us | at most 2 us | 1.883 us (ecf3ce5); 1.609 us (bc0f57c) |
| lh_drv | ss_passives_low | drive.release_dec_min_us | at least 1 us | 1.108 us or more (ecf3ce5); 0.967 us, missed (bc0f57c) |
| lh_drv | all | drive.release_dec_min_us | at least 1 us | 0.967 to 1.849 us (bc0f57c) |
| lh_drv | all | drive.sn_fall_ns | at most 20 ns | 0.80 to 1.47 ns (bc0f57c) |
| lh_drv | all | drive.interlock_ok | 1 | 1 |
| lh_peak | all | peak.start_delay_ms, short and long tau | -0.5 to 0.5 ms | -0.125 to 0.230 ms |
| lh_peak | all | peak.restart_delay_ms, short and long tau | -0.35 to 0.35 ms | -0.113 to 0.237 ms |
| lh_peak | all | peak.thr_armed_mv | at least 0 mV | 1.59 to 2.99 mV |
| lh_peak | all | peak.restart_wrong_mv | below 0 mV | -12.0 to -26.8 mV |
| lh_peak | slow_cold | peak.decision_us | at most 50 us | 59.6 us, missed |
| lh_peak | fast_hot_low | peak.decision_us | at most 50 us | 56.4 us, missed |
| lh_peak | ss_passives_low | peak.decision_us | at most 50 us | 52.0 us, missed |
| lh_peak | ff_passives_high | peak.decision_us | at most 50 us | 32.0 us |
| lh_oneshot | ss_passives_low | oneshot.reach_ok | 1 | 0, missed: code 15 gives 10.11 us at 27 C and 3.6 V, under 9.93 us plus a step |
| lh_oneshot | ss_passives_low | oneshot.step_max_pct | at most 5 % | 5.03 %, missed |
| lh_oneshot | ff_passives_high | oneshot.reach_ok | 1 | 0, missed: code 0 gives 9.75 us, over 9.93 us less a step |
| lh_oneshot | slow_cold, fast_hot_low | oneshot.reach_ok, step_max_pct | 1, at most 5 % | 1, 4.55 to 4.78 % |
| lh_oneshot | all | oneshot.drift_pct | at most 5 % | 2.14 to 4.87 % |
| lh_lsup, lh_lsdn | all | shifters.static_high_na | at most 1 nA | 0.022 to 0.726 nA |
| lh_lsup | all | shifters.vdd_off_out_v | at most 0.1 V | below 0.1 uV |
| lh_bias | all | startup.t_start_ms | at most 5 ms | 0.25 to 0.54 ms |
| lh_bias | all | startup_ramps.t_start_worst_ms | at most 5 ms | 0.25 to 0.54 ms |

The rebuilt release of lh_drv now meets its slowest figure at fast_hot_low but is 3 % too fast
at ss_passives_low, where the transistors are slow and the resistors low: the window of 1 to 2 us
a decade holds 0.967 to 1.865 us over the four crossings, a spread of 1.93 times, so a ramp about
4 % slower would fit all of them with little margin. It is listed in signoff/pending.

The trimmed one-shot still lands within 1 % (ss_passives_low, code 15, 10.01 us at the corner)
and 5 % (ff_passives_high, code 0, 10.41 us) of 9.93 us, but the trim range, 1.93 times from code
0 to code 15 at steps of 4.5 to 5 %, is too narrow for transistors and passives at opposite ends.
A wider range needs a fifth trim bit. The CP_PK decision time is a plan budget, and the start
delay rows that it feeds are met at every crossing.
