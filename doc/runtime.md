# Run times

Each figure is the analysis time that ngspice printed (its closing line, or the largest of a deck's
closing lines) in the clean-clone `.ci/run` of 2026-12-21 on the 8-core machine, where both
configurations ran side by side and up to sixteen single-threaded runs shared it. Every bench that
holds the core simulates its reduced extraction with the KLU solver. A figure under load runs longer
than the same run alone: `tune_hi` at slow, 85 C took 72 s alone and 2.2 minutes here. Benches that
print no time are given from `signoff sim` alone.

| Bench | Simulated time | tt | slow | fast | Note |
|---|---|---|---|---|---|
| tune_hi, -20 / 85 C | 3 ns | 2.5 / 2.6 min | 2.6 / 2.2 min | 3.0 / 2.7 min | 0.75 ps steps |
| tune_lo, -20 / 85 C | 3 ns | 2.9 / 2.6 min | 2.8 / 2.7 min | 3.5 / 2.8 min | 0.75 ps steps |
| osc | 26.5 ns | 14.1 min | 16.1 min | 14.0 min | 1 ps steps; over 12 minutes |
| cal_hi | 30.7 ns | 16.5 min | 20.0 min | 18.4 min | over 12 minutes |
| cal_lo | 30.7 ns | 15.5 min | 17.7 min | 16.6 min | over 12 minutes |
| dac_settle, -20 / 85 C | 40 ns and 5 operating points | 13.8 / 17.9 s | 10.2 / 10.9 s | 11.6 / 14.5 s | Sparse solver |
| det_mm, one sample | 3 to 5 runs of 2.72 ns | 29 to 42 s | 20 to 35 s | 20 to 37 s | from `signoff sim` alone; 10 samples a corner |
| cmp_mm, one sample | 8 runs of 3 ns | 6.3 s | 6.6 s | 5.8 s | from `signoff sim` alone; 10 samples a corner |
| bank_mm, one sample | 64 `.ac` points | 22 s | 9.1 s | 26 s | from `signoff sim` alone; 10 samples a corner |
| ssap_q, cmp_alt, pn, bank_dc | `.ac`, 10 cycles, `.noise` | under 1 min each | | | from `signoff sim`; pn on Sparse |
| core_ac, Magic's extraction | 64 operating points and `.ac` sweeps | 10.0 min | 10.7 min | 11.2 min | |

`signoff/kokum.toml` took 2122 s (35 minutes) of wall time in its spec group, beside the core's
configuration, whose own spec group took 701 s. The whole `.ci/run` took 38 minutes of wall time and
280 CPU minutes (`time` of `bash .ci/run`), past the aim of 200 CPU minutes for the whole run and of
30 minutes on 8 cores. The calibrating runs are long because a search takes 21 cycles with the
1.0 ns output budget and the extracted core costs about a quarter more than the schematic did (`osc`
at tt took 11.2 minutes in the clean-clone run before the move). They stay on the open list as
`run-time`.

The mismatch benches took about 78 of the 280 CPU minutes in that run, 54 of them in `det_mm`. Their
rows above come from `signoff sim` alone, outside `.ci/run`, with one sample at a time (`-j 1`) on the
machine shared with other runs (a load of 4 to 6 on 8 cores), at times beside one other such command.
`det_mm` gives the closing line of each sample, and `cmp_mm` and `bank_mm`, which print no time, the
user time of the command over its ten samples. A sample of `det_mm` costs about 8 s for each of its
transients, so seeds 1 and 2 at tt, with three and four trials, took 32.8 and 39.5 s with no other
simulation of this project running. Measured the same way, the old benches took 111 to 136 s a sample for `det_mm`, 32 and 28 s for
`cmp_mm` and 37 and 20 s for `bank_mm` at tt and slow. The design notes (Run time of the mismatch
benches) give the changes and their check against the old figures. The thirty samples of each bench
now take 15.9 CPU minutes for `det_mm`, 3.1 for `cmp_mm` and 9.6 for `bank_mm`, 28.6 in all.
