# CPU time of the benches

One ngspice run is one thread. The figures below are the wall times of the runs in the clean-clone run of `.ci/run` on commit 7b724dd on 2026-12-23 (empty HOME, 8 cores), read from the start and end times of each run's files. The two configurations ran side by side, so up to twelve runs shared the eight cores for most of the time (load average 9.6 to 12.0 when read) and each run's CPU time is shorter than its wall time; CPU times were not recorded.

| Bench | Runs in CI | Wall time per run | Sum of the runs | What one run simulates |
|---|---|---|---|---|
| sweep | 4 (one a corner) | 18.7 to 24.3 min | 86 min | every code whose fc can fall in 6.5 to 8.0 GHz, six loaded slices |
| fine | 32 (mismatch samples at tt) | 2.4 to 3.5 min | 93 min | 16 fine codes at range 1, coarse 8 |
| pulse | 16 (4 corners, plus 3 samples at each) | 16.5 to 27.8 min | 309 min | the slice decks of the code table (about 4 minutes in the runs of this work), then one to three search trials as pulses of one transient |
| wake | 4 | 16.6 to 20.4 min | 76 min | the chain without combiners, drivers or PA, five pulses 70 ns apart after en |
| sleep | 1 | 15.9 min | 16 min | the whole transmitter in power-down, measured in its third microsecond |
| logic | 1 | under 1 s | | the sequencer's two Icarus benches |

The whole run took 4106 s (68.4 minutes; a second clean-clone run, of aa24a71, whose only change to what CI runs is the order of the driver bench's measures, took 4109 s with the same figures), against the 60 minutes of the clean-clone run of 8cd636e and the 35 minutes aimed at, so the CI time is not met and stays listed. The sum of the runs is about 580 minutes of wall time on eight cores, so the run is bound by CPU, not by any one bench. The pulse bench is half of it. Its trials are pulses of one transient now, but at tt only the nominal run kept its first code; every other run needed a second trial and ss_hot and tt sample 1 a third, and each trial is a whole pulse with its bounded time step over the burst. The time step is also bounded to 0.4 ns everywhere else in the whole-transmitter decks (design failure notes); its cost was not measured apart.

The block benches are not part of `signoff run`, as no row uses them. In the `signoff sim` runs of this work one run at one corner took about 1.5 minutes (driver), 30 to 41 s of CPU (pa), 2 to 3 s (mn_ac) and 8 to 10 minutes (combiner).
