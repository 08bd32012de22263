# KOKUM crossings

The corners of sign-off put the slow process with the low supply and the cold end, and the fast process
with the high supply and the hot end. The crossings below pair them the other ways that the
specification's ranges allow, and put the passives and the npn13G2 devices against the MOS devices.
Each block's shortest bench runs once at each of them with `make crossings` (configuration
`sweeps/crossings.toml`, outside CI). Every bench that holds the core simulates its reduced extraction
with the drawn wiring inductance, and the figures come from the run of 2026-12-21 on the extracted core
with four-cycle calibration trials (SIGNOFF FAIL on `tune_bottom` and `dac_settle`, 250 s of wall
time on 8 cores).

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
| tank, `tune_hi`, band code 0, GHz | at least 63 | 63.77 | 69.08 | 68.62 | 69.06 | 63.90 |
| tank, `tune_lo`, band code 31, GHz | at most 58 | 54.09 | **59.04** | **58.74** | **59.22** | 54.05 |
| bank, `ssap_q`, Q ratio to an NMOS unit | at least 1.2 (stretch) | **1.18** | 1.45 | 1.76 | 1.69 | **1.04** |
| DAC, `dac_settle`, worst error at a strobe, % | at most 1 | **2.33** | 0.48 | **1.04** | 0.18 | **3.19** |
| detector, `det_mm` without mismatch, VDET minus VREP, mV | within 10 | -6.42 | 9.44 | -3.65 | -2.85 | 8.51 |
| comparator, `cmp_alt`, wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator, `cmp_alt`, decision time, ps | at most 400 | 385 | 186 | 246 | 378 | 220 |
| buffer, `buf_drive`, LO swing, mV | at least 300 | 471 | 695 | 597 | 549 | 544 |

Bold figures miss their limit.

## What the misses mean

The bottom band misses 58 GHz wherever the capacitors and junctions are at their fast end, exactly as
at the fast corner of sign-off. It is the drawn tank's span, which the design notes work through under
"Wiring of the drawn tank", and it stays on the open list as `tune_bottom`.

The DAC's settling error at a strobe, judged 1.5 ns after each code lands, is 0.2 to 3.2% at the
crossings, against 0.8 and 1.6% at tt and up to 2.3% at slow, 85 C in sign-off. The worst strobes are
the first trial's and that of code 1111, and their floor is VB's settling after the pair's base
current changes (design notes, "Settling floor from VB"). It is listed with `dac_settle` on the open
list.

The SSAP unit's Q ratio falls under 1.2 where the MOS devices are fast and the npn13G2 devices slow,
because the NMOS reference unit then has its best Q and the SSAP unit its worst. The row is a stretch
row and gates nothing.

The detector, the comparator and the buffer hold their rows at every crossing, though the
detector's nominal error reaches 9.4 mV at fast_cold before any mismatch is drawn, and the
comparator decides in 385 ps at slow_hot, against 400.
