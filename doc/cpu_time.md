# CPU time of the benches

Each figure is the wall time of one run at tt in the CI run of 2026-12-22 on 8 cores, where signoff ran eight single-threaded ngspice jobs at once, so it is close to that run's CPU time. The whole-transmitter runs include about 30 s of netlist expansion and about 80 s for the operating point.

| Bench | Runs in CI | Time per run at tt | What one run simulates |
|---|---|---|---|
| sweep | 4 (one a corner) | 23 min | 128 codes at both fine ends, then every fine code of the coarse codes near the band (408 codes at tt), three loaded slices, about 3 s a code |
| fine | 32 (mismatch samples at tt) | 1.1 min | 16 fine codes at range 1, coarse 16 |
| pulse | 16 (4 corners, plus 3 samples at each) | 10 min | a 10-code search on three slices, then the whole transmitter with the sequencer as standard cells over one 250 ns period |
| wake | 4 | about 25 min | the search, then five pulses 70 ns apart from power-down |
| sleep | 1 | 2.6 min | the whole transmitter in power-down for 1 µs |
| logic | 1 | under 1 s | the sequencer's two Icarus benches |

The whole CI run took 52 minutes on 8 cores, 50 of them in the spec check. That is over the 45 minutes the plan allowed, and the whole-transmitter benches are the ones to shorten, since each Newton iteration of the transmitter (some 4,000 PSP devices) costs about 60 ms. Two changes would bring the run under 45 minutes. The pulse and wake benches can start from a powered-up state (supplies ramped with `uic`) instead of an operating point, which saves about 80 s a run and also avoids the operating point that fails at ss_cold. The sweep can run every fine code only for the coarse codes whose fine ends bracket 6.5 to 8.0 GHz, instead of 6.3 to 8.2 GHz, which cuts its fine pass by about a fifth.
