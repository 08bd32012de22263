# KOKUM tank amplitude against tail current

The class-C core turns tail current into tank swing above a start-up threshold, so the amplitude
follows A = k Rp (I - I0), where Rp is the tank's differential parallel resistance, k the conversion
and I0 the threshold. The needed current is the tail current that gives exactly 0.5 V differential
peak. It must stay inside the DAC's range of 12 to 27 units (2.7 to 6.1 mA at 226 uA) at every band,
corner and temperature, or a band calibrates to a range end and its amplitude is set by that end
alone.

## The map

`make amp-map` runs `benches/amp_map.sp` at band codes 0, 15 and 31 (VTUNE at 0, VDD/2 and VDD), at
tt, slow and fast and at -20 C and 85 C. Each run reads Rp from `.ac` with the tail off, then steps the
tail code 0, 5, 10 and 15 in one transient and reads the pair's mean emitter current and the amplitude
over the last 16 cycles of each step. The code-0 step is read 1.25 ns after EN and still carries the
start-up overshoot, so it is left out below. The bench interpolates the needed current between the
codes that bracket 0.5 V. It is given as a bound where code 5 is already over, and extrapolated over
the last two codes where code 15 is still short. Every figure is from the reduced extraction of the
drawn core with the 226 uA unit and the 26.3 pH coil, in the run of 2026-12-21 (18 runs, 74 CPU
minutes of analysis).

| Band code | Corner | Temperature | Rp, Ohm | Tail current at code 5, mA | Amplitude at code 5, V | Tail current at code 15, mA | Amplitude at code 15, V | A / (I Rp) at code 15 | Needed current, mA |
|---|---|---|---|---|---|---|---|---|---|
| 0 | tt | -20 C | 237 | 4.47 | 0.911 | 6.61 | 1.113 | 0.71 | 3.61 |
| 0 | tt | 85 C | 227 | 4.33 | 0.770 | 6.61 | 1.084 | 0.72 | 3.90 |
| 0 | slow | -20 C | 204 | 3.31 | 0.533 | 5.76 | 0.896 | 0.76 | 3.11 |
| 0 | slow | 85 C | 195 | 3.56 | 0.556 | 5.75 | 0.807 | 0.72 | 3.26 |
| 0 | fast | -20 C | 274 | 4.66 | 1.106 | 7.09 | 1.304 | 0.67 | below 4.66 |
| 0 | fast | 85 C | 263 | 4.99 | 1.072 | 7.15 | 1.301 | 0.69 | below 4.99 |
| 15 | tt | -20 C | 169 | 4.10 | 0.570 | 6.57 | 0.913 | 0.82 | 3.95 |
| 15 | tt | 85 C | 162 | 4.02 | 0.486 | 6.46 | 0.816 | 0.78 | 4.11 |
| 15 | slow | -20 C | 140 | 3.29 | 0.356 | 5.43 | 0.601 | 0.79 | 4.54 |
| 15 | slow | 85 C | 134 | 3.42 | 0.066 | 5.54 | 0.517 | 0.70 | 5.39 |
| 15 | fast | -20 C | 204 | 4.66 | 0.918 | 7.02 | 1.152 | 0.80 | below 4.66 |
| 15 | fast | 85 C | 197 | 4.53 | 0.744 | 7.08 | 1.106 | 0.79 | below 4.53 |
| 31 | tt | -20 C | 135 | 3.87 | 0.415 | 6.31 | 0.699 | 0.82 | 4.47 |
| 31 | tt | 85 C | 130 | 3.97 | 0.353 | 6.22 | 0.608 | 0.75 | 5.18 |
| 31 | slow | -20 C | 111 | 3.35 | 0.209 | 5.31 | 0.440 | 0.75 | about 6.0, above the range |
| 31 | slow | 85 C | 106 | 3.39 | 0.002 | 5.45 | 0.363 | 0.62 | about 5.9, above the range |
| 31 | fast | -20 C | 167 | 4.12 | 0.620 | 6.91 | 0.993 | 0.86 | below 4.12 |
| 31 | fast | 85 C | 161 | 4.31 | 0.551 | 6.96 | 0.912 | 0.81 | 4.16 |

## What sets the spread

The conversion k stays between 0.62 and 0.86 at code 15 and varies little with band or corner. Rp
spreads 2.6:1, from 274 Ohm at band code 0, fast, -20 C to 106 Ohm at band code 31, slow, 85 C, because
the bank's on-state loss dominates at band code 31 and the coil's own loss (Q 15 on 26.3 pH) caps
every band. The start-up threshold adds to it at the hot, slow end, where the pair's gm is lowest:
at band codes 15 and 31, slow, 85 C, code 5 barely starts, and at band code 31 code 10 swings only
0.06 V there, so that extrapolation is rough. The needed current therefore runs from under the
2.7 mA of code 0 at band code 0, fast (the calibrating run `cal_hi` at fast, 85 C ends on code 0 with
`over`, 24% high) to about 6 mA at band code 31, slow, about 2.2:1 or more against the DAC's 27:12.

The 226 uA unit places the range ends where the sign-off corners need them: `cal_lo` at slow, -20 C
ends on code 15 with `short`, 23.7% low, and `cal_hi` at fast, 85 C on code 0 with `over`, 24.2% high
(`signoff sim`, 2026-12-21), both inside the 25% rows though outside the 20% that the range ends
should keep. Band code 31 at slow, 85 C reaches 0.36 V at code 15 (27% low) and is on the open list.
The first design, with a 51 pH coil and 10 fF of estimated wiring, had a spread of 2.6:1 (design notes,
"Needed tail current"). The bank's span and its Rp at band code 31 are traded in the design notes
("Span of the bank at a fixed Rp").
