# CPU of the CI run

The CPU of every bench of the clean-clone CI run of 83fd08b (`.ci/run` with an empty HOME on 8 cores), as `scripts/cpu_table.py build/signoff/*` printed it from that run's folders. The run took 89 minutes of wall time and 584.8 CPU minutes by the shell's own accounting, against the 150 CPU minutes that a 2-core machine allows in 120 minutes. Both configurations ran: signoff/leeharv.toml ended in SIGNOFF OPEN and signoff/lh_dcmp.toml in SIGNOFF PASS. The largest harvest run took 47,443 accepted steps (0.35 V, slow, 4.5 V, seed 1).

| Configuration | Stage | Bench | Runs | CPU (min) | Source |
|---|---|---|---|---|---|
| leeharv | faults: run | logic | 2 | 0.0 | wall time |
| leeharv | faults: run | quiescent | 1 | 4.5 | wall time |
| leeharv | faults: run | startup | 3 | 0.3 | wall time |
| leeharv | spec | dcmp | 3 | 67.4 | wall time |
| leeharv | spec | dcmp_idle | 3 | 0.8 | wall time |
| leeharv | spec | dcmp_trip | 11 | 15.0 | wall time |
| leeharv | spec | drive | 9 | 24.6 | wall time |
| leeharv | spec | harvest_0v35 | 22 | 382.2 | cpu_s printed and wall time |
| leeharv | spec | harvest_1v2 | 3 | 58.1 | cpu_s printed |
| leeharv | spec | logic | 1 | 0.0 | wall time |
| leeharv | spec | oneshot | 3 | 3.7 | wall time |
| leeharv | spec | peak | 11 | 8.1 | wall time |
| leeharv | spec | power | 4 | 0.0 | wall time |
| leeharv | spec | quiescent | 1 | 5.2 | wall time |
| leeharv | spec | startup | 3 | 0.4 | wall time |
| leeharv | spec | startup_ramps | 3 | 2.1 | wall time |
| lh_dcmp | faults: run | dcmp_drawn | 3 | 5.1 | wall time |
| lh_dcmp | spec | dcmp_drawn | 3 | 5.7 | wall time |
| all | | | 89 | 583.5 | |
