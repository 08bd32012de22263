# KOKUM tank amplitude against tail current

The class-C core turns tail current into tank swing above a start-up threshold, so the amplitude
follows A = k Rp (I - I0), where Rp is the tank's differential parallel resistance, k the conversion
and I0 the threshold. The needed current is the tail current that gives exactly 0.5 V differential
peak. It must stay inside the DAC's range of 12 to 27 units (2.6 to 5.8 mA at 215 uA) at every band,
corner and temperature, or a band calibrates to a range end and its amplitude is set by that end
alone.

## The map

`make amp-map` runs `benches/amp_map.sp` at band codes 0, 15 and 31 (VTUNE at 0, VDD/2 and VDD), at
tt, slow and fast and at -20 C and 85 C. Each run reads Rp from `.ac` with the tail off, then steps the
tail code 0, 5, 10 and 15 in one transient and reads the pair's mean emitter current and the amplitude
over the last 16 cycles of each step. The code-0 step is read 1.25 ns after EN and still carries the
start-up overshoot, so it is left out below. The needed current is interpolated between the codes
that bracket 0.5 V, extrapolated over the last two codes where code 15 is still short, and given only
as a bound where code 5 is already over. Every figure is from the schematic with the drawn wiring's
loads, coil 26.5 pH, in the run of 2026-12-21.

| Band code | Corner | Temperature | Rp, Ohm | Tail current at code 5, mA | Amplitude at code 5, V | Tail current at code 15, mA | Amplitude at code 15, V | A / (I Rp) at code 15 | Needed current, mA |
|---|---|---|---|---|---|---|---|---|---|
| 0 | tt | -20 C | 236 | 3.85 | 0.744 | 6.23 | 1.062 | 0.72 | below 3.85 |
| 0 | tt | 85 C | 225 | 3.92 | 0.668 | 6.27 | 1.028 | 0.73 | below 3.92 |
| 0 | slow | -20 C | 203 | 3.42 | 0.536 | 5.48 | 0.852 | 0.77 | below 3.42 |
| 0 | slow | 85 C | 192 | 3.57 | 0.479 | 5.54 | 0.771 | 0.72 | 3.71 |
| 0 | fast | -20 C | 275 | 4.23 | 0.988 | 6.77 | 1.245 | 0.67 | below 4.23 |
| 0 | fast | 85 C | 262 | 4.31 | 0.908 | 6.83 | 1.248 | 0.70 | below 4.31 |
| 15 | tt | -20 C | 167 | 3.66 | 0.484 | 5.94 | 0.814 | 0.82 | 3.77 |
| 15 | tt | 85 C | 160 | 3.78 | 0.439 | 5.99 | 0.734 | 0.77 | 4.22 |
| 15 | slow | -20 C | 138 | 3.30 | 0.331 | 5.16 | 0.550 | 0.77 | 4.74 |
| 15 | slow | 85 C | 132 | 3.48 | 0.279 | 5.29 | 0.482 | 0.69 | 5.45, above the range |
| 15 | fast | -20 C | 204 | 4.07 | 0.699 | 6.60 | 1.091 | 0.81 | below 4.07 |
| 15 | fast | 85 C | 196 | 4.11 | 0.639 | 6.71 | 1.043 | 0.79 | below 4.11 |
| 31 | tt | -20 C | 134 | 3.58 | 0.367 | 5.72 | 0.618 | 0.81 | 4.70 |
| 31 | tt | 85 C | 129 | 3.71 | 0.325 | 5.80 | 0.559 | 0.75 | 5.26 |
| 31 | slow | -20 C | 109 | 3.25 | 0.236 | 5.02 | 0.403 | 0.73 | 6.07, above the range |
| 31 | slow | 85 C | 105 | 3.39 | 0.008 | 5.17 | 0.341 | 0.63 | 6.68, above the range |
| 31 | fast | -20 C | 167 | 3.87 | 0.532 | 6.39 | 0.907 | 0.85 | below 3.87 |
| 31 | fast | 85 C | 161 | 4.01 | 0.501 | 6.48 | 0.846 | 0.81 | below 4.01 |

## What sets the spread

The conversion k stays between 0.63 and 0.85 at code 15 and varies little with band or corner. Rp
spreads 2.6:1, from 275 Ohm at band code 0, fast, -20 C to 105 Ohm at band code 31, slow, 85 C, because
the bank's on-state loss dominates at band code 31 and the coil's own loss (Q 15 on 26.5 pH) caps
every band. The start-up threshold adds to it at the hot, slow end, where the pair's gm is lowest: at
band code 31, slow, 85 C, code 5 does not start at all. The needed current therefore runs from under
3 mA at band code 0, fast (the calibrating run `cal_hi` at fast, 85 C ends on code 0 with `over` at
0.58 V, 16% high) to about 6.7 mA at band code 31, slow, 85 C, about 3:1 against the DAC's 27:12.

The unit of 215 uA places the range ends where the sign-off corners need them: band code 31 at slow,
-20 C reaches 0.40 V at code 15 (20% low) and band code 0 at fast, 85 C settles 16% high at code 0.
Band code 31 at slow, 85 C stays 32% low at code 15 and is on the open list. The first design, with a
51 pH coil and 10 fF of estimated wiring, had a spread of 2.6:1 (design notes, "Needed tail current").

The map has not been rerun on the extracted core. On the extraction the tank reads about 2% lower in
frequency and band code 31 at slow, -20 C calibrated 28% short at code 15 with the 215 uA unit, so the
unit is now 226 uA (design notes, "Unit current on the extraction").
