# KOKUM crossings

The corners of sign-off put the slow process with the low supply and the cold end, and the fast process
with the high supply and the hot end. The crossings below pair them the other ways that the
specification's ranges allow, and put the passives and the npn13G2 devices against the MOS devices.
Each block's shortest bench runs once at each of them with `make crossings` (configuration
`sweeps/crossings.toml`, outside CI), and the calibrating runs calibrate band code 0 at fast_cold and
band code 31 at slow_hot, where the needed tail current is least and most. Every bench that holds the
core simulates its reduced extraction with the drawn wiring's inductance and loss. The figures come
from `signoff sim` of each bench on that configuration on 2026-12-21, on the design with the SEARCH
pin, five-cycle trials and `tune_hi` at tail code 8.

| Crossing | Process | Supply | Temperature | Passives and npn13G2 |
|---|---|---|---|---|
| slow_hot | ss | 1.14 V | 85 C | wcs |
| fast_cold | ff | 1.26 V | -20 C | bcs |
| fast_hot_low | ff | 1.14 V | 85 C | bcs |
| mos_slow_passives_fast | ss | 1.14 V | -20 C | bcs |
| mos_fast_passives_slow | ff | 1.26 V | 85 C | wcs |

## Results

| Block, bench, figure | Limit | slow_hot | fast_cold | fast_hot_low | mos_slow_passives_fast | mos_fast_passives_slow |
|---|---|---|---|---|---|---|
| tank, `tune_hi`, band code 0, tail code 8, GHz | at least 63 | 64.36 | 69.63 | 69.12 | 69.74 | 64.47 |
| tank, `tune_lo`, band code 31, tail code 15, GHz | at most 58 | 54.27 | **59.47** | **59.17** | **59.44** | 54.23 (KLU) |
| bank, `ssap_q`, Q ratio to an NMOS unit | at least 1.2 (stretch) | **1.18** | 1.45 | 1.76 | 1.69 | **1.04** |
| DAC, `dac_settle`, worst error at a strobe, % | at most 1 | **2.33** | 0.21 | 0.64 | 0.16 | **4.51** |
| detector, `det_mm` without mismatch, VDET minus VREP, mV | within 10 | -6.42 | 9.44 | -3.65 | -2.85 | 8.51 |
| comparator, `cmp_alt`, wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator, `cmp_alt`, latch decision (CLK to the StrongARM's outputs half VDD apart, not to CMP), ps | at most 400 | 386 | 186 | 246 | 378 | 219 |
| buffer, `buf_drive`, LO swing, mV | at least 300 | 458 | 522 | 506 | 517 | 473 |
| calibration, `cal_hi`, band code 0, amplitude error, % | at most 25 | | 22.6 (`over`, code 0) | | | |
| calibration, `cal_lo`, band code 31, amplitude error, % | at most 25 | **45.7** (`short`, code 15) | | | | |
| calibration, settled amplitude in two windows 2 ns apart, % | at most 1 | **2.60** | 0.37 | | | |

Bold figures miss their limit. The `tune_lo` runs on Sparse gave the four figures shown, and the
run at mos_fast_passives_slow was stopped unfinished after 9 CPU minutes, against 1.3 to 2.5
minutes for the others, so that column gives the run on KLU the same day. `cal_hi` at fast_cold read 0.613 V
and started in 1.58 ns, and its search peaked at 1.570 V collector-emitter. `cal_lo` at slow_hot
swung 0.271 V and took 407 s of search and 72 s of restart analysis, `cal_hi` at fast_cold 841 and
119 s.

## What the misses mean

The bottom band misses 58 GHz wherever the capacitors and junctions are at their fast end, exactly as
at the fast corner of sign-off. It is the drawn tank's span, and it stays on the open list as
`tune_bottom`.

Band code 31 at slow_hot needs about 7.9 mA, and code 15 gives about 5.0 mA there, so the search ends
`short` at 45.7% under target, with the tank still settling 2.6% between its two windows. Band code
0 at fast_cold ends `over` at code 0, 22.6% over target. The two ends span more than the DAC's
27:12, which is `amplitude-spread` on the open list (tank amplitude against tail current, Unit
against the sign-off ends).

The DAC's settling error at a strobe, judged 2.5 ns after each code lands as the logic now judges
it, is 0.2 to 4.5% at the crossings. The worst strobes are the first trial's and that of code 1111
after a step up, and their floor is VB's settling after the pair's base current changes. It is
listed with `dac_settle` on the open list.

The SSAP unit's Q ratio falls under 1.2 where the MOS devices are fast and the npn13G2 devices slow,
because the NMOS reference unit then has its best Q and the SSAP unit its worst. The row is a stretch
row and gates nothing.

The detector, the comparator and the buffer hold their rows at every crossing, though the
detector's nominal error reaches 9.4 mV at fast_cold before any mismatch is drawn, and the
comparator's latch splits its outputs 386 ps after CLK at slow_hot, against 400.
