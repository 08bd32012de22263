# Run times

Each figure is the analysis time that ngspice printed (`rusage time`) at the end of one run of the
clean-clone `.ci/run` on 2026-12-20, on the 8-core machine while up to eight single-threaded runs
shared it. ngspice runs single-threaded, so the analysis time is close to its CPU time.

| Bench | Simulated time | tt | slow | fast | Note |
|---|---|---|---|---|---|
| tune_hi, -20 / 85 C | 3 ns | 1.7 / 1.5 min | 1.4 / 1.2 min | 2.0 / 1.5 min | |
| tune_lo, -20 / 85 C | 3 ns | 1.8 / 1.4 min | 1.5 / 1.2 min | 2.1 / 1.8 min | |
| osc | 17.7 ns | 7.9 min | 8.9 min | 11.2 min | |
| cal_hi | 21.3 ns | 20.8 min | 11.3 min | 11.0 min | tt misses the 12-minute limit for one run |
| cal_lo | 21.3 ns | 9.4 min | 9.8 min | 9.0 min | |
| ssap_q | `.ac` | 3 s | 3 s | 3 s | from `signoff sim` |
| cmp_alt | 10 cycles | 10 s | 10 s | 10 s | from `signoff sim` |
| pn | `.ac` and one `.noise` point | under 1 min | | | from `signoff sim` |
| dac_settle, -20 / 85 C | 40 ns and 6 operating points | 6.4 / 7.5 s | 7.0 / 7.7 s | 7.3 / 7.8 s | from `signoff sim` |
| det_mm, one sample | 7 or 8 runs of 2.3 ns | 36 s | 50 to 52 s | 47 to 49 s | from `signoff sim`; tt without mismatch, slow and fast stopped at the comparator |

The whole `.ci/run` took 1420 s (24 minutes) of wall time, of which `signoff run` took 1412 s. Its
wall time is set by the slowest calibrating run, cal_hi at tt, where band code 0 runs at 68.7 GHz
with `over` set.
