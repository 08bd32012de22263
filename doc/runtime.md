# Run times

The clean-clone `.ci/run` of 2026-12-21 on commit a796a74 took 35 minutes of wall time and 225 CPU
minutes (`time` of `bash .ci/run`) on the 8-core machine, against the aims of 30 minutes and 200 CPU
minutes. Both configurations run side by side, so up to sixteen single-threaded runs shared the eight
cores. `signoff/kokum.toml` spent 1931 s in its spec group and 138 s on its fault, and
`signoff/kokum_core.toml` 569 s in its spec group and 42 s on its fault.

Each figure below is the analysis time that ngspice printed in that run (its closing line, or the sum
of a deck's closing lines). Under that load the figure counts more than the run's own CPU time: the
163 printed times add up to 264 minutes, more than the whole run's 225 CPU minutes. Benches that
print no time are given from `signoff sim` alone. Every bench that holds the core simulates its reduced extraction with
the KLU solver.

| Bench | Simulated time | tt | slow | fast | Note |
|---|---|---|---|---|---|
| tune_hi, -20 / 85 C | 3 ns | 2.8 / 2.4 min | 2.5 / 2.5 min | 3.1 / 2.7 min | 0.75 ps steps |
| tune_lo, -20 / 85 C | 3 ns | 2.9 / 2.7 min | 2.7 / 2.3 min | 3.6 / 2.6 min | 0.75 ps steps |
| osc | 32.5 ns | 15.4 min | 16.7 min | 13.3 min | 1.25 ps steps; over 12 minutes |
| cal_hi | 35.7 ns | 17.1 min | 20.1 min | 19.3 min | over 12 minutes |
| cal_lo | 35.7 ns | 15.0 min | 16.0 min | 15.4 min | over 12 minutes |
| dac_settle, -20 / 85 C | 45 ns and 5 operating points | 13.8 / 15.7 s | 10.6 / 13.2 s | 14.0 / 13.8 s | Sparse solver |
| det_mm, one sample | 3 to 5 runs of 2.72 ns | 70 to 123 s | | | 10 samples a corner; 14.4, 17.9 and 14.8 min in all at tt, slow and fast |
| cmp_mm, one sample | 8 runs of 3 ns | 6.3 s | 6.6 s | 5.8 s | from `signoff sim` alone; 10 samples a corner |
| bank_mm, one sample | 64 `.ac` points | 22 s | 9.1 s | 26 s | from `signoff sim` alone; 10 samples a corner |
| ssap_q, cmp_alt, pn, bank_dc | `.ac`, 10 cycles, `.noise` | under 1 min each | | | pn on Sparse |
| core_ac | 64 operating points and `.ac` sweeps | 7.5 min | 8.0 min | 9.0 min | |

The calibrating runs take 148 of the 264 printed minutes. A search takes 26 cycles, because each
trial waits for the second strobe after its code lands (design notes, "Logic delay and trial
timing"), and each time point of the extracted oscillator costs about 20 ms, most of it in the
evaluation of its 150 npn13G2 and 250 MOS devices. Against the previous clean-clone run (26.5 and
30.7 ns of simulated time, 280 CPU minutes in all), the windowed tank noise, the 1.25 ps steps, the
mismatch benches' shorter trials and `core_ac`'s direct gmin stepping took about a fifth off, while the
four-cycle trials added 6 ns to every calibrating run. The calibrating runs stay over 12 minutes and
the whole run over 200 CPU minutes, on the open list as `run-time`.

The mismatch benches' figures from `signoff sim` alone come from one sample at a time (`-j 1`), on the
machine shared with other runs at a load of 4 to 6. Measured the same way, the benches before their
change took 111 to 136 s a sample for `det_mm`, 32 and 28 s for `cmp_mm` and 37 and 20 s for `bank_mm`
at tt and slow, and seeds 1 and 2 of the present `det_mm` at tt, with three and four trials, took 32.8
and 39.5 s with no other simulation of this project running. The design notes ("Run time of the
mismatch benches") give the changes and their check against the old figures.
