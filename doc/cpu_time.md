# CPU time of the benches

One ngspice run is one thread. The figures below are wall times of single `signoff sim` runs on this tree on 2026-12-23, while up to nine simulations shared the eight cores, so each run's CPU time is somewhat shorter. Where a figure is older, the table says so.

| Bench | Runs in CI | Time per run | What one run simulates |
|---|---|---|---|
| sweep | 4 (one a corner) | 26 min at tt (162 codes) | every code whose fc can fall in 6.5 to 8.0 GHz, six loaded slices, about 4 to 6 s a code |
| fine | 32 (mismatch samples at tt) | about 3 min | 16 fine codes at range 1, coarse 8 |
| pulse | 16 (4 corners, plus 3 samples at each) | 15.5 min at tt, one trial | the slice deck's starting code (about 2 min), then one whole pulse per trial of the code search, up to three |
| wake | 4 | 45 min at tt and at ss_cold | the slice deck's code, then five pulses 70 ns apart after en |
| sleep | 1 | about 10 min | the whole transmitter in power-down, measured in its third microsecond |
| logic | 1 | under 1 s | the sequencer's two Icarus benches |

A whole pulse costs most of its time in three places. In a profile of the pulse at tt (commit 00e83b8, the default solver, no bound on the time step), the power-up ramp took 58 s of CPU, the clocked READY and SHARE phases about 180 s, the chain's firing with the burst 110 s and RECHARGE 85 s. Bounding the time step over the burst, which the figures need (`doc/failures.md`), adds about 230 s, and the KLU solver takes about a third off the whole run. A mismatch sample whose starting code is more than half a fine step off runs a second or third whole pulse.

The clean-clone run of commit 6969345 took 95 minutes on 8 cores, and the spec checks of the two configurations ran side by side. The present benches cost more per pulse than those did, so the clean-clone run still takes well over the 35 minutes aimed at. The ones to shorten next are the pulse bench's mismatch samples (a better starting code saves whole trials) and the wake bench (five whole pulses).
