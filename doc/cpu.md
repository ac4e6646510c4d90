# CPU of the CI run

The CPU of every bench of the clean-clone CI run of 48ed7d6 (`.ci/run` with an empty HOME on 8 cores), as `scripts/cpu_table.py build/signoff/*` printed it from that run's folders. The run took 78 minutes of wall time and 549 CPU minutes by the shell's own accounting, against the 150 CPU minutes that a 2-core machine allows in 120 minutes. It stopped after signoff/leeharv.toml (SIGNOFF FAIL on dcmp_on_delay), so signoff/lh_dcmp.toml did not run and is not in the table. The largest harvest run took 50,689 accepted steps (0.35 V, slow, 4.5 V, seed 5).

| Configuration | Stage | Bench | Runs | CPU (min) | Source |
|---|---|---|---|---|---|
| leeharv | faults: run | logic | 1 | 0.0 | wall time |
| leeharv | faults: run | quiescent | 1 | 3.1 | wall time |
| leeharv | faults: run | startup | 3 | 0.3 | wall time |
| leeharv | spec | dcmp | 3 | 50.9 | wall time |
| leeharv | spec | dcmp_idle | 3 | 0.8 | wall time |
| leeharv | spec | dcmp_trip | 11 | 12.9 | wall time |
| leeharv | spec | drive | 9 | 22.3 | wall time |
| leeharv | spec | harvest_0v35 | 22 | 390.0 | cpu_s printed and wall time |
| leeharv | spec | harvest_1v2 | 3 | 51.9 | cpu_s printed and wall time |
| leeharv | spec | logic | 1 | 0.0 | wall time |
| leeharv | spec | oneshot | 3 | 2.9 | wall time |
| leeharv | spec | peak | 11 | 4.9 | wall time |
| leeharv | spec | power | 4 | 0.0 | wall time |
| leeharv | spec | quiescent | 1 | 6.5 | wall time |
| leeharv | spec | startup | 3 | 0.3 | wall time |
| leeharv | spec | startup_ramps | 3 | 1.6 | wall time |
| all | | | 82 | 548.4 | |
