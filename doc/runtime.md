# Run times

Each figure is the user CPU time of one `signoff sim signoff/kokum.toml BENCH --corner tt` on
2026-12-20, on the 8-core machine while three to six other single-threaded runs shared it, so they
are upper figures. ngspice runs single-threaded, and every run prints its own analysis time
(`rusage time`) at the end of its log.

| Bench | Simulated time | CPU time at tt | Note |
|---|---|---|---|
| tune_hi | 3 ns, one run at each temperature end | 1.5 min a run | |
| tune_lo | 3 ns, one run at each temperature end | 1.6 min a run | |
| osc | 17.7 ns | 6.3 min | |
| cal_hi | 21.3 ns | 17.9 min | misses the 12-minute limit for one run |
| cal_lo | 21.3 ns | 7.1 min | measured before the run was lengthened by 0.5 ns |
| ssap_q | `.ac` | 3 s | |
| cmp_alt | 10 cycles | 10 s | |
| pn | `.ac` and one `.noise` point | under 1 min | |
| bank_dc | two operating points | under 10 s | not judged by a row |

The calibrating runs at slow and fast took 10 to 13 CPU minutes each under the same load. `signoff
run` runs 30 simulations side by side, so its wall time is set by the slowest calibrating run and
the number of cores. The wall time of the last CI run is given in the README.
