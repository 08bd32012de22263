# Run times

The clean-clone `.ci/run` of 2026-12-21 on commit 990cbb9, with an empty HOME, took 30 minutes of wall
time and 169 CPU minutes (`time` of `bash .ci/run`: 167.8 minutes user, 0.8 system) on the 8-core
machine, against aims of 30 minutes and 200 CPU minutes. On a 2-core machine the same work would take
about 85 minutes. Both configurations run side by side, so up to sixteen single-threaded runs shared
the eight cores. `signoff/kokum.toml` spent 1294 s in its spec group and 450 s on its two faults, and
`signoff/kokum_core.toml` 563 s in its spec group and 19 s on its fault.
A second clean-clone run on commit e438df3, with the same circuits and benches and the measuring
scripts reorganised, printed the same figures and took 28 minutes and 157 CPU minutes. A third, on
commit 5cf7bec (2026-12-22), whose change was to documents, a comment and the logic testbench's
comparator delay, printed the same figures and took 36 minutes and 192 CPU minutes (190.8 user, 1.3
system), 8 short of 200. Its `cal_hi` printed 12.4, 14.6 and 11.9 minutes of analysis (search and
restart) at tt, slow and fast, and `osc` 11.6, 11.6 and 10.8 minutes, against the table's 11.3,
12.9, 11.0 and 9.4, 9.0, 8.1: the same work ran 10 to 33% slower on the machine that day.

Each figure below is the analysis time that ngspice printed in that run (its closing line, or the sum
of a command bench's two decks). Under that load a printed time counts more than the run's own CPU
time: the printed times add up to 266 minutes, against the whole run's 169 CPU minutes. Benches that
print no time are given from `signoff sim` alone. Every bench that holds the core simulates its
reduced extraction.

## Run-time table

| Bench | Simulated time | tt | slow | fast | Note |
|---|---|---|---|---|---|
| tune_hi, -20 / 85 C | 3 ns | 2.9 / 3.2 min | 1.9 / 4.8 min | 4.3 / 4.6 min | 0.75 ps steps, Sparse |
| tune_lo, -20 / 85 C | 3 ns | 2.8 / 2.8 min | 1.8 / 1.8 min | 3.4 / 4.2 min | 0.75 ps steps, Sparse |
| osc | 40.7 ns | 9.4 min | 9.0 min | 8.1 min | 1.25 ps steps, KLU |
| cal_hi, search and restart | 36.4 and 7 ns | 10.2 + 1.1 min | 11.7 + 1.2 min | 9.9 + 1.1 min | over 12 minutes at slow |
| cal_lo, search and restart | 36.4 and 7 ns | 8.2 + 1.1 min | 8.4 + 1.0 min | 8.3 + 1.1 min | |
| dac_settle, -20 / 85 C | 138 ns and a 1.6 us settling run | 46 / 46 s | 46 / 46 s | 46 / 49 s | schematic, Sparse |
| idle, -20 / 85 C | 6 ns | 7 / 8 s | 6 / 6 s | 11 / 8 s | Sparse |
| det_mm, one sample | 3 to 5 runs of 2.72 ns | 37 to 56 s | 27 to 69 s | 23 to 59 s | 10 samples a corner; 6.8, 8.5 and 7.5 min in all |
| cmp_mm, bank_mm, ssap_q, cmp_alt, pn | `.ac`, `.noise` and short transients | under 1 min each | | | from `signoff sim` alone |
| core_ac | 64 operating points and `.ac` sweeps | 7.1 min | 9.0 min | 7.5 min | `signoff/kokum_core.toml` |
| fault `dac_enf_driver`: cal_lo at slow | 36.4 and 7 ns | | 6.2 + 0.9 min | | |
| fault `det_follower_size`: tune_hi | 3 ns | 1.4 / 1.5 min | 0.8 / 0.9 min | 1.8 / 2.1 min | -20 / 85 C |

The calibrating runs take 90 of the 266 printed minutes. A search takes 32 cycles, because each
trial is judged on the third strobe after its code lands and takes five cycles (design notes,
"Comparator input carried over between trials"), and each time point of the extracted oscillator
costs about 20 ms, most of it in the evaluation of its 150 npn13G2 and 250 MOS devices. Against the
previous clean-clone run (225 CPU minutes, 35 minutes of wall time), the five-cycle trials added 6 ns
to every calibrating run and the tuning benches moved to Sparse (design notes, "Band code 0 at tail
code 0 on the gated DAC"), which took them from under a minute each to 1.8 to 4.8 printed minutes.
The restart on the stored code replaced the warm restart, and the slow-EN fault moved from a
four-cycle calibrating run to a five-cycle one. The whole run is within 200 CPU minutes, and `cal_hi`
at slow stays over 12 minutes under this load, on the open list as `run-time`.

With the machine shared with up to ten other runs, `signoff sim` printed 9.2 to 10.7 minutes for
`cal_hi` and 7.7 to 9.5 for `cal_lo` with four-cycle trials, and 8.3 to 8.8 minutes for `osc` with
five-cycle trials (2026-12-21). The tuning benches printed 41 to 53 s each on KLU and 72 to 148 s on Sparse at a load of
about 5.
