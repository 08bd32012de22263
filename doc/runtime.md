# Run times

Each figure is the analysis time that ngspice printed (`rusage time` or its closing line) in a
clean-clone `.ci/run` on 2026-12-21 on the 8-core machine, where up to sixteen single-threaded runs
shared it. The IP's runs come from the first of those runs, which ran `signoff/kokum.toml` alone, and
the core's runs from the second, which ran both configurations side by side. A figure under load runs
longer than the same run alone: `cal_lo` at slow took 482 s alone on 2026-12-20 with 1 ps steps and
820 s here. Benches that print no time are given from `signoff sim` alone.

| Bench | Simulated time | tt | slow | fast | Note |
|---|---|---|---|---|---|
| tune_hi, -20 / 85 C | 3 ns | 1.6 / 1.6 min | 1.4 / 1.4 min | 1.6 / 1.5 min | 0.75 ps steps |
| tune_lo, -20 / 85 C | 3 ns | 1.6 / 1.4 min | 1.4 / 1.2 min | 1.7 / 1.7 min | 0.75 ps steps |
| osc | 26.5 ns | 11.2 min | 12.7 min | 9.6 min | 1 ps steps; slow over 12 minutes |
| cal_hi | 30.7 ns | 13.6 min | 14.9 min | 14.7 min | over 12 minutes |
| cal_lo | 30.7 ns | 12.0 min | 13.7 min | 12.8 min | over 12 minutes |
| dac_settle, -20 / 85 C | 40 ns and 5 operating points | 8.8 / 7.5 s | 9.8 / 10.7 s | 8.1 / 7.5 s | |
| det_mm, one sample | 8 or 9 runs of 2.8 ns | 1.0 to 1.3 min | 1.0 to 1.3 min | 1.0 to 1.3 min | 10 samples a corner |
| cmp_mm, one sample | binary search | about 23 s | about 23 s | about 23 s | from `signoff sim`; 10 samples a corner |
| bank_mm, one sample | 64 `.ac` points | about 25 s | about 25 s | about 25 s | from `signoff sim`; 10 samples a corner |
| ssap_q, cmp_alt, pn, bank_dc | `.ac`, 10 cycles, `.noise` | under 1 min each | | | from `signoff sim` |
| core_ac, extraction | 64 operating points and `.ac` sweeps | 18.2 min | 11.7 min | 28.9 min | over 12 minutes |

`signoff/kokum.toml` took 1508 s (25 minutes) of wall time in its spec group in the first run, and
1864 s beside the core's configuration in the second, whose own spec group took 1776 s. The whole
second `.ci/run` took 36 minutes of wall time and 251 CPU minutes (`time` of `bash .ci/run`), past the
aim of 200 CPU minutes for the whole run and of 30 minutes on 8 cores. The
calibrating runs are long because a search now takes 21 cycles with the 1.0 ns output budget, and
`core_ac` because each of its 64 operating points on the extracted core needs gmin stepping. Both stay
on the open list as `run-time`.
