# KOKUM crossings

The corners of sign-off put the slow process with the low supply and the cold end, and the fast process
with the high supply and the hot end. The crossings below pair them the other ways that the
specification's ranges allow, and put the passives and the npn13G2 devices against the MOS devices.
Each block's shortest bench runs once at each of them with `make crossings` (configuration
`sweeps/crossings.toml`, outside CI). Every figure comes from the schematic, with the core carrying
the drawn wiring's loads, from the run of 2026-12-21. The buffer's bench failed in that run, because its
deck did not include the DAC that gives it NBIAS. It was mended and rerun alone at the five crossings
on the same day (`signoff sim sweeps/crossings.toml buf_drive`). These figures predate the benches' move to the
extracted core and have not been rerun since. The configuration now simulates the extraction.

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
| tank, `tune_hi`, band code 0, GHz | at least 63 | 64.39 | 71.91 | 71.34 | 71.85 | 64.49 |
| tank, `tune_lo`, band code 31, GHz | at most 58 | 54.24 | **60.25** | **59.95** | **60.47** | 54.20 |
| bank, `ssap_q`, Q ratio to an NMOS unit | at least 1.2 (stretch) | **1.18** | 1.45 | 1.76 | 1.69 | **1.04** |
| DAC, `dac_settle`, worst error at a strobe, % | at most 1 | **3.38** | **4.38** | **2.48** | **4.72** | **3.81** |
| detector, `det_mm` without mismatch, VDET minus VREP, mV | within 10 | 3.38 | -4.06 | 3.62 | -5.60 | 7.43 |
| comparator, `cmp_alt`, wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator, `cmp_alt`, decision time, ps | at most 400 | 331 | 178 | 219 | 360 | 195 |
| buffer, `buf_drive`, LO swing, mV | at least 300 | 448 | 684 | 580 | 496 | 540 |

Bold figures miss their limit.

## What the misses mean

The bottom band misses 58 GHz wherever the capacitors and junctions are at their fast end, exactly as
at the fast corner of sign-off. It is the drawn tank's span, which the design notes work through under
"Wiring of the drawn tank", and it stays on the open list as `tune_bottom`.

The DAC's settling error at a strobe is 2.5 to 4.7% at the crossings, against 0.8 to 1.6% at tt and
3.4 to 5.4% at the slow and fast corners of sign-off. Its floor is VB's settling after the pair's base
current changes (design notes, "Settling floor from VB"). It is listed with `dac_settle` on the open
list.

The SSAP unit's Q ratio falls under 1.2 where the MOS devices are fast and the npn13G2 devices slow,
because the NMOS reference unit then has its best Q and the SSAP unit its worst. The row is a stretch
row and gates nothing.

The detector, the comparator and the buffer hold their rows at every crossing.
