# CPU time of the benches

Each figure is the CPU time of one run at the corner named, taken from single runs on this tree on 2026-12-22 while other runs shared the machine, so wall times were longer. One ngspice run is one thread.

| Bench | Runs in CI | CPU per run | What one run simulates |
|---|---|---|---|
| sweep | 4 (one a corner) | 19.6 min at tt, 20.5 at ss_hot, 15.5 at ff_cold, more than 62 at ss_cold | every code whose fc can fall in 6.5 to 8.0 GHz (about 140 to 200 codes), six loaded slices, about 6 s a code at tt |
| fine | 32 (mismatch samples at tt) | about 2 min | 16 fine codes at range 1, coarse 8 |
| pulse | 16 (4 corners, plus 3 samples at each) | about 8 min at tt | a code search on the slice deck, then the whole transmitter from a powered-up start to the end of RECHARGE |
| wake | 4 | 23.5 min at ss_cold | the search, then five pulses 70 ns apart after en |
| sleep | 1 | 2.3 min | the whole transmitter in power-down, measured in its third microsecond |
| logic | 1 | under 1 s | the sequencer's two Icarus benches |

The sweep figures at tt, ss_hot and ff_cold and the wake and sleep figures were taken before the unit and the window path changed, and the ss_cold sweep is the one of `signoff run signoff/sonedge_slice.toml` on this tree, which stopped on a failed operating point after 62 minutes. The `.ci/run` of this tree on a clean clone (commit 9ab2b62) took about 85 minutes on 8 cores: 76 minutes in the spec check of `signoff/sonedge.toml` and 83 minutes in that of `signoff/sonedge_slice.toml`, which ran beside it and ended with the ss_cold sweep. The spec checks add up to about 430 CPU minutes now, which cannot fit in 45 minutes on 8 cores. The ones to shorten are the ss_cold sweep (its operating point must converge first, then the deck needs fewer lead-in slices or a coarser pass outside the band), the wake bench (the five pulses can be 70 ns apart from a shorter settle, and the search can run inside the same session), and the pulse bench, whose three mismatch samples at each corner repeat the search on a separate deck.
