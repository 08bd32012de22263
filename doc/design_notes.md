# KOKUM design notes

Each note records a failure met while designing KOKUM, what caused it and what was done. Figures come
from the schematic unless a note says otherwise.

## Saturated npn13G2 in a transient

A transient that starts with a bank unit on stops at its first time point ("Timestep too small;
initial timepoint"). A unit switched on during the run settles away from its DC point (bases at
0.81 V instead of 0.93 V at tt), and its 60 GHz Q read from the transient is 4 to 8.5 against 16.3
from `.ac`. The whole oscillator stopped with the same message on a bank switch a few hundred
picoseconds into the run, and at band code 31 it did not oscillate at all.

The cause is the epitaxial charge (`qco`) of the kit's VBIC model in ngspice 45's transient. A device
held at fixed voltages shows a spurious base current that grows as one over the time step and
exponentially with the forward base-collector voltage (94 uA at 0.8 V with 0.1 ps trapezoidal steps,
against 0.46 uA at DC). In ngspice's VBIC load routine the `qco` charge is stamped without the
companion term that every other charge gets. Less or more base drive, Nx = 2, faster driver edges and
the solver options tried (step, method, xmu, reltol, abstol, chgtol) did not remove it.

The kit sets `qco` to 1e-18 C, which is physically negligible: with `qco = 0` the unit's `.ac` Q moves
from 16.2652 to 16.2650, its capacitance and bias point not at all, and the transient then agrees
with `.ac` (Q 16.2 against 16.3) and starts. Every transient bench therefore sets `qco = 0` on each
npn13G2 of the IP with `altermod` before the analysis (in `benches/kokum_fixture.sp`), and says so.
No other model parameter is touched, and `ssap_q` judges the unit by `.ac` with the kit's model as
it is. Benches also raise the B pins 20 ps after t = 0.

## Numerical damping and run time

Gear integration damps an LC tank. At band code 0 and tail code 0 (tt, -20 C, 51 pH coil) the
frequency read 68.80 GHz and the amplitude 0.649 V with gear at 0.5 ps, against 69.37 GHz and 0.680 V
with trapezoidal steps of 0.5 ps. Once the `qco` fix above let trapezoidal steps run through the
bank, the oscillator benches use `method=trap` with `reltol=1e-3` and a 0.75 ps step: 69.08 GHz and
0.678 V, 0.4% and 0.3% from the 0.5 ps figures, in 83 CPU seconds against 109 for 3 ns. Frequencies
from the oscillator benches therefore read about 0.4% low. The calibrating runs took 17.5 CPU minutes
with gear, 0.5 ps steps and `reltol=1e-4`, past the 12 minutes allowed for one run.

## Start-up at 85 C

With a Nx 8 pair on 37 fF coupling capacitors and VB at 0.97 V, the oscillator at tail code 0 and band
code 0 started at -20 C but sat at 10 mV at 85 C, and band code 31 at tail code 15 did the same. The
pair's gm falls by 30% from -20 to 85 C at a fixed current, and only about 40% of the tank swing
reached the bases against their 50 fF of junction and Miller capacitance. The emitter node also sat
at 0.12 to 0.15 V, so the DAC gave 4.3 mA instead of 5.4 mA at tail code 15. The pair is now Nx 6 on
54 fF coupling capacitors, and VB is 60 mV higher (210 mV of rppd over the diode in the bench
generator). Both ends now start at both temperature ends at tt.

## Reset of the logic in d_cosim

With RST_N released before the first falling clock edge, the logic's flops stayed unknown and no
search ran: d_cosim passes no event for an input that starts low, so the asynchronous reset never
fired. The calibrating benches hold RST_N low across the first falling edge, as a power-on reset
does.

## StrongARM too slow at the slow corner

A PMOS-input StrongARM (outputs reset low, NOR latch) read 0 on every decision at slow (ss, 1.14 V,
-20 C) with 0.50 to 0.55 V inputs, because three stacked PMOS devices had too little gate drive to
regenerate. An NMOS-input StrongARM with a level-shifted second pair decided correctly but took 600 to
700 ps at slow, past the 0.5 ns between the strobe and the logic's sampling edge. The first design
therefore used a double-tail latch.

The comparator then became a StrongARM again, with an NMOS pair behind two PMOS source followers that
share the same shift. Its first version took 455.6 ps at slow and had an offset sigma of 8.0 to 9.0 mV.
Earlier attempts at slow with +-5 mV at 0.55 V were these:

| Attempt at slow | Result |
|---|---|
| PMOS pair of 16 um, outputs reset low, NOR latch | outputs never split by half the supply within the 0.5 ns phase |
| the same with the pair's and latch PMOS wells on their sources, latch PMOS 6 um | outputs rise to 0.55 V together and stall |
| NMOS pair behind followers loaded by 0.5 um by 4 um PMOS devices | the pair's turn-on pulls the shifted inputs from 1.01 V to 0.49 V, and the outputs split after about 480 ps |
| followers on 7 kOhm rppd loads with 150 fF MIM decoupling | 330 to 350 ps, but the shifted difference settles too slowly for alternating inputs |
| NMOS pair of the same size as dummies, source and drain on the clock, on each shifted input | the kick is cancelled, but the clock buffer carries the load and reset no longer completes |
| followers on 7 kOhm rppd loads, two-stage clock buffer, 6 um latch | 455.6 ps, 0.33 to 0.46 mA |

### Where the time went

In that last version the clock buffer took 71 ps at slow, XN fell within another 42 ps, and the
outputs then sat near 0.57 V for about 320 ps while they split. Both latch inverters cross there with
the NMOS and PMOS barely above threshold, and the difference that the pair had built before that point
was about 2 mV for 5 mV at the input. The followers kept only 0.6 of the input on their 7 kOhm loads,
and the pair, with its gates near 1 V and T near 0 V, integrates with a low gm/Id. The outputs also carried 3 um
reset devices, which loaded them more than the latch itself.

### What was changed

Each row below adds one change to the row above. The decision is the longest over the ten strobes of
`cmp_alt` at slow, -20 C, timed from CLK at the pin to the StrongARM's outputs half VDD apart (not to
CMP, which follows through the SR latch), and the offset is the sigma of ten samples of `cmp_mm` at tt.

| Change | Decision at slow | Wrong decisions | Offset sigma |
|---|---|---|---|
| first version | 455.6 ps | 0 | 8.0 mV |
| reset devices on ON, OP, XN and XP of 1 um, 4 um latch, 16 um tail | 439 ps | 5 (CMP held 1) | |
| 1 um PMOS equalizers across ON and OP and across XN and XP | 433 ps | 0 | |
| PMOS current-source loads on the followers (2 um by 1 um, from an rppd reference) | 411 ps | 0 | |
| skewed clock buffer, 6 um NMOS then 24 um PMOS | 395 ps | 0 | 7.6 mV |
| followers from 16 um to 48 um | 377 ps | 0 | 8.3 mV |
| latch of 12 um in four fingers, 4 um equalizer across ON and OP | 363 ps | 0 | 4.9 mV |
| input pair from 16 um to 32 um | 356 ps | 0 | 3.9 mV |
| smaller clock buffer (4 um NMOS, 16 um PMOS) and larger wire estimates | 361 ps | 0 | 3.4 mV |

The 16 um tail pulls T low within the kick, so the pair keeps its drive. The wider followers shift
less and hold LP and LN harder against the kick, and the fingered latch and pair load their nodes less
than their area suggests. The last row lowered the current at fast from 529 to 494 uA.

Note that the small reset devices alone left the outputs 20 mV apart at the next strobe, so every
decision repeated the first one and CMP stayed at 1. The equalizers remove that memory without loading
the outputs. With +-1 mV instead of +-5 mV, `cmp_alt` still reads every decision correctly at fast, but
at slow the second decision, the first reversal after the strobe from rest, repeats the first one. The
followers recover too slowly from that first, larger kick. Loads of 3 um instead of 2 um fix it, at
23 uA more at slow and 529 uA in all at fast, so they were not kept against the 0.5 mA budget. A weaker second clock
stage (4 um NMOS) together with 0.5 um XN reset devices brought the memory back (4 and 5 errors), and a
latch NMOS twice as wide as its PMOS moved the trip point and failed the same way. A weaker tail (2 um,
553 ps), a 30 to 100 fF MIM on LP and LN (slower by 15 to 25 ps) and a longer latch NMOS (0.18 um,
slower by 33 ps) did not help.

### Offset

With the kit's typical models and no mismatch, the first version trips at -0.03, +0.03 and -0.34 mV at
tt, slow and fast. The mean of +1.7 mV in its `cmp_mm` runs is therefore the mean of the ten fixed draws
(its standard error is about 1.1 mV for a sigma of 3.4 mV) and not an asymmetry of the cell. The SR latch
and the output buffer hang on Q and QB behind MS1 to MS4, which load ON and OP equally, so there was
nothing to balance.

The offset was split by moving one device's threshold by 5 mV, or its length by 2 nm, in typical models
at tt, and scaling the shift of the trip point to one sigma of the kit's mismatch for that device. Note
that the kit draws a 2 nm length mismatch for every device whatever its width, so a 0.13 um latch device
carries a 1.5% length error that a wider device does not reduce. This is why the 16 um latch NMOS gained
little. The table gives the sigma that each pair adds at the input, for the first version and for the
first preamplifier below (MA1 and MA2 of 16 um by 0.5 um).

| Devices | Threshold, first version | Length, first version | Threshold, with preamplifier | Length, with preamplifier |
|---|---|---|---|---|
| followers MF1, MF2 | 0.90 mV | 1.15 mV | 0.90 mV | 0.35 mV |
| preamplifier MA1, MA2 | | | 2.15 mV | under 0.1 mV |
| input pair MI1, MI2 | 2.02 mV | 1.06 mV | 1.13 mV | 0.27 mV |
| latch NMOS ML1, ML2 | 2.83 mV | 1.42 mV | 1.05 mV | 0.18 mV |
| latch PMOS ML3, ML4 | 0.40 mV | 1.24 mV | 0.22 mV | 0.44 mV |
| follower loads, reset devices | 0.39 mV | 0.35 mV | | |
| sum in quadrature | 4.4 mV | | 2.9 mV | |

The loads RA1 and RA2 add about 0.16 mV at the input (their own draws at tt, with no MOS mismatch).

### Preamplifier

The latch NMOS dominated because the pair, with its gates near 1 V and T near 0 V, builds a gain of only
about 1.6 before the latch turns on. A resistively loaded NMOS pair (MA1, MA2) now sits between the
followers and the StrongARM. It takes LP and LN, loads each side with 5.4 kOhm of rppd to VDD and runs
from a tail (MN1) mirrored from MB0 through MB3 and MN0. Its outputs GP and GN sit at 0.87 to 0.91 V, so
the StrongARM pair keeps most of its drive, and its gain of 3.5 to 3.7 (320 to 400 MHz wide) divides
every offset behind it. The tail takes 90 to 140 uA over the corners. The pair MI1, MI2 shrank from 32 um
to 8 um, so that GP and GN settle within the half cycle between an input change and the strobe. The
followers no longer carry the StrongARM's kick either.

Each row below is one attempt, judged by `cmp_mm` with 10 samples and `cmp_alt` at slow, -20 C. Rows
without an offset were dropped on their decision time before a mismatch run.

| Attempt | Decision at slow, -20 C | Offset, mean + 3 sigma, tt / fast | Supply at fast, 85 C | Kept |
|---|---|---|---|---|
| first version | 361 ps | 11.8 / 14.1 mV | 494 uA | no |
| MA 16 um by 0.5 um, loads 48 um long, MI 8 um | 386 ps | sigma 2.9 mV at tt from the split above | 591 uA | no |
| MA 32 um by 0.5 um, loads 40 um | 406 ps | - / 9.7 mV | 602 uA | no, too slow |
| the same with an 8 um tail MT | 418 ps | | 578 uA | no |
| MA 16 um by 1 um | 455 ps | | 601 uA | no, LP settles slowly |
| MA 24 um by 0.5 um, loads 44 um | 392 ps | 8.9 / 10.2 mV | 597 uA | no, fast misses by 0.2 mV |
| the same with a 0.18 um latch | 404 ps | | | no |
| the same with a 0.18 um latch PMOS only | 428 ps | | 615 uA | no |
| MA 28 um by 0.5 um, loads 42 um | 398 ps | see Results | 600 uA | yes |

A longer preamplifier pair or a wider one slows the decision, because its gate capacitance loads the
followers and its gate-drain capacitance loads GP and GN. Between the reversals of `cmp_alt` the first
strobe from rest decides 40 to 70 ps sooner than the later ones, so settling, not regeneration, now sets
the decision time. In the kept version the sample that sets the fast corner (seed 9, +7.1 mV) draws a 4.8
nm length difference in the latch NMOS and 4.6 nm in the latch PMOS, worth about 2.7 mV by themselves. A
latch of 0.18 um would remove most of that, but it costs the decision time that the preamplifier used up.

### Results

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Longest latch decision (CLK to the StrongARM's outputs half VDD apart), -20 / 85 C, ps | 251.8 / 266.6 | 398.5 / 384.9 | 186.4 / 206.5 | at most 400 |
| Wrong decisions of 10, -20 / 85 C | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Offset sigma over 10 samples, mV | 2.77 | 2.65 | 3.07 | |
| Offset, mean plus 3 sigma / mean minus 3 sigma, mV | 8.54 / -8.09 | 8.04 / -7.84 | 9.79 / -8.64 | within 10 |
| Supply current, -20 / 85 C, uA | 495 / 505 | 412 / 422 | 590 / 600 | about 500, at most about 600 |
| Input capacitance at INP, reset / strobe, fF | 24.0 / 24.1 | 27.0 / 27.1 | 22.3 / 22.3 | hold at least 15 times |

The offset and decision figures come from `signoff sim build/work.toml cmp_mm --corner C --samples 10`
and `signoff sim build/work.toml cmp_alt --corner C --at temp=-20,85`. The supply current is the average
over the ten strobes of `cmp_alt`, and the input capacitance is read from `.ac` with CLK held low or
high, so the 0.5 pF hold is 18.5 times the largest value.

Every limit is met, but with little to spare. The decision at slow, -20 C has 1.5 ps left, the offset at
fast 0.2 mV, and the supply at fast, 85 C sits at the 0.6 mA ceiling, about 105 uA above the first
version for the preamplifier's tail and reference. Nothing else in the cell was made weaker. With MA1 and
MA2 of 24 um instead the decision keeps 7.5 ps and the offset at fast misses by 0.2 mV (see the attempts
above), so the margin can be moved between the two rows but not widened without a longer latch and a
faster clock path.

## Detector sink gated in its source

With the EN switch in the source of the 100 uA sink, the sink gave 64 uA. The mirror runs near
subthreshold (Vgs about 0.34 V), so the switch's 22 mV cost a third of the current. The switch now sits
in the drain.

## Tail gating through the mirror gates

The tail DAC's mirror devices carry about 15 pF of gate capacitance. Gating EN or a tail bit by pulling
those gates to VSS would need about 100 ns to restore them from the 50 uA reference, against a 3 ns
start-up. The mirror gates stay on NBIAS, and EN and the bits switch series devices in the drains
instead.

## Bank ratio short with a 7 fF unit

A unit MIM of 2.16 um a side (7 fF) gave a whole-tank capacitance ratio of only 1.60 to 1.64 from code
31 to code 0. The MIM is 2.3 um a side (8.3 fF), which gives 1.73 at tt.

## NMOS varactor Q

An inversion-mode NMOS varactor had a Q of 21 at its high-capacitance end. The PMOS in an n-well gives
150, so the varactor is a PMOS with its source and drain on VTUNE.

## Buffer base bias

With the bases biased at about 0.92 VDD, the base current loaded the divider and left the tail node at
20 to 50 mV, so the tail gave 1.5 to 3 mA. The divider now sits at about 0.89 VDD.

## Symbol and schematic pins

xschem exits with status 10, though it writes a netlist, when a symbol's pin directions differ from the
schematic's pins. The Makefile treats that as a failure, so symbol pins carry the schematic's
directions.

## Unknown outputs in the reset test

Icarus' `$isunknown` returned 1 on a concatenation of known bits, which failed the reset case of the
logic's testbench. The testbench compares an XOR reduction with `1'bx` instead.

## First trial read on the start-up overshoot

At slow, band code 31 (`cal_lo`), the search returned tail code 7, its confirmation read 0, and the
tank settled at 0.393 V, 21% below target. The first trial (0111) is strobed two cycles after the
oscillator is enabled, while the detector still holds the peak of the start-up overshoot, because its
100 uA sink lets the 0.5 pF hold fall by only 0.2 V/ns. That trial read 1, and every later trial
read 0. The logic now judges the first trial only on the strobe 3.5 ns after EN reaches the pins (six
falling edges after the search starts), when the tank and the hold have settled. With that wait,
`cal_lo` at slow calibrated band code 31 to tail code 11 at 0.508 V (1.6% high, first DAC, 2026-12-20),
and the logic's testbench keeps the case `first_trial_after_overshoot`, whose comparator reads 1 for
2.5 ns after EN.

## Least tail current at the fast corner

At fast (85 C), band code 0 at tail code 0 swings 0.80 V, and both band code 0 and the 60 GHz band
calibrated to tail code 0 with `over` set (48.5% and 6.8% high) on the first design. Part of it was the
first DAC, whose tail read up to 24% high before NBIAS settled. The rest is the spread of the needed
current, which the note "Needed tail current" below works through.

## Tail current judged before NBIAS settled

NBIAS carries about 15 pF of mirror gates once the mirrors saturate (the DAC's, the buffer tail's and
the detector's sinks), and the first DAC fed it from the 50 uA diode through about 6 kOhm, a time
constant of about 120 ns. When EN closed the drain switches, the drains of every mirror on NBIAS rose
from VSS and kicked NBIAS up by 35 mV at tt (15 mV from the DAC, 15 mV from the buffer tail, 5 mV from
the detector). In `dac_settle` the tail current at the strobes read up to 66.7% high at tt and was
still 41% high 38 ns after EN.

The DAC now drives NBIAS from a diode (MD, 80 times the reference at 4 mA) that a PMOS mirror feeds
while EN is high, which gives NBIAS about 30 Ohm. While EN is low, MD's feed and its diode connection
open, and the reference holds NBIAS through about 55 kOhm at the same density, so the driver starts
at the right level. Each bit is steered between E and a dummy node (DUM), so a code change moves its
mirror drain only by the difference between E and DUM.

## Driver feed slow after EN

With the driver's PMOS mirror at L = 0.3 um, the gate of the feed (PG) fell by 64 mV when EN closed
the feed, and recovered with a time constant of about 1.1 ns, so the first strobe read 1.83% high at
tt. The PMOS mirror is now at L = 0.2 um and its diode carries 400 uA, which brought the first strobe
to 0.53% at tt, -20 C.

## Driver feed off by corner

The first driver's feed gave MD 3.3 mA at slow and 4.8 mA at fast instead of 4 mA, so the DAC's
current at code 0111 with 0.25 V on E moved by -17% at slow and +20% at fast against the first DAC,
which widens the spread of the needed current. The feed's NMOS (MN1) sat at a drain voltage up to
220 mV above the reference's, and the PMOS switch in MP2's drain left MP2 with 0.27 V at slow. MN1
now has a cascode biased from a diode stacked on the reference (so the IREF pin sits at 0.55 to
0.86 V), the switch has its own n-well, and MP1 has a copy of the switch (SP1) in its drain, so MP1
and MP2 see equal drain voltages. The current at code 0111 now lies within -3.5% (slow, -20 C) and
+4.1% (fast, 85 C) of the first DAC's at 0.15 to 0.5 V on E.

## Reference loop through RF

With RF at about 6 kOhm, the EN kick on NBIAS reached the reference diode through RF, raised the feed
and slowed the recovery of NBIAS. RF is now about 55 kOhm, so that loop has a gain of about 0.03.

## Dummy node left floating

Without a standing current the dummy node floated up to 0.53 V at code 1111. The step to 0000 then
pulled all 15 bit units from E up to DUM and back, and the strobe read 1.29% high at tt. A 50 uA
bleed from NBIAS now holds DUM near its working level, and keeps the dummy npn13G2 from idling at
zero current.

## Cascode on the mirror

A cascode between each mirror device and its switches, biased from a diode, cut the rise of the
output current from 0.3 to 0.5 V on E to under 6% at tt. Its knee sits near 0.2 V, where E sits in
`dac_settle`, so the slope there hardly changed, the current at 0.15 V fell by 3 to 10%, and the
cascode gates took kicks from E through their own gate bias. The settling error at slow, 85 C rose
from 1.86% to 2.41%, so the cascode was dropped.

## Operating point at slow, -20 C

With EN low the pair carries no current, and at slow, -20 C the transient's operating point in
`dac_settle` failed ("The temperature limiting function received NaN", then "timestep too small")
for some versions of the DAC. The bench now sets `rshunt=1e12`, which lets it converge at every
corner and moves no current by more than a few pA.

## Settling floor from VB

The pair's base current flows from the VB pin through 1 kOhm and the bench generator's own output
resistance of about 1 kOhm, with 10 pF on the pin. Each change of the tail code changes the base
current, and VB follows with a time constant near 20 ns, so E at a strobe sits a few millivolts off
its settled level. The base resistors (R1 and R2, about 5.9 kOhm) add a faster part of about 1 ns.
The DAC's output current moves about 0.1%/mV with E near 0.2 V, so every strobe reads high while VB
recovers from EN and from each step up. At slow, 85 C E sits 20 mV above its operating point at the
first strobe and 33 mV above it at the strobe of code 1111, which read 2.35% and 2.18% high. With the
VB source made stiff in a trial run, the floor at slow, 85 C fell to about 0.3%. It stays on the open
list with the figures of "Bit switches at a code change".

With four-cycle trials each code is judged 1.5 ns after it lands, and `dac_settle` follows that
timing. The worst strobe then read 0.81 and 1.63% high at tt, 0.91 and 2.33% at slow, and 0.48 and
0.98% at fast, at -20 and 85 C (`signoff sim`, 2026-12-21). The first trial's strobe, 3.5 ns after
EN, and the strobe of code 1111 are still the worst ones, because VB's 20 ns recovery has barely
started by then.

## Bit switches at a code change

The first `dac_settle` with the strobe 0.5 ns after a code lands read 5.42% low at slow, -20 C, on
the step from code 1111 to 0000. At that strobe E was only 4.4 mV below its operating point, but
NBIAS was 2.4 mV low, and each millivolt on NBIAS moves the mirror current by about 2%. Bit 3's
mirror drain had fallen to 9 mV, because its E switch opened about 0.4 ns before its DUM switch
closed. GD3 was pulled up through two 2 um PMOS devices in series against the 80 um switch gate,
while GE3's inverter pulled down quickly. The falling drain drew charge from NBIAS through the
mirror's gate-drain capacitance, and NBIAS (about 30 pF on the 4 mA diode) had not recovered by the
strobe. At fast the same step lifted NBIAS by 2.2 to 3.5 mV and read 4.4 to 5.0% high.

The gate drivers now scale with their switch, with strong pull-ups and weak pull-downs, so the
switch that closes leads the one that opens and a mirror drain stays near E or DUM. The widths are
given as shares of the bit's switch width (80 um for bit 3).

| Devices | Role | Share of the switch width |
|---|---|---|
| PD, ND | GE inverter, pull-up and pull-down | 1/4, 1/10 |
| PC, PF | GD pull-up, in series | 0.3 |
| NC, NF | GD pull-down | 1/20 |
| PA, PB, NA, NB | NAND | 1/10 |

The series pull-ups PF load ENB, which also switches SP. With ENB's inverter left at 4 and 2 um,
the tail reached half its current about 0.15 ns later after EN, so `cal_lo` at slow started in
2.13 ns instead of 1.96 ns and read its amplitude 26.9% low instead of 24.7% (code 15, `short`),
past the 25% limit. PE1 and NE1 are now 6 and 3 um, and the tail comes up after EN slightly faster
than with the first drivers. `cal_lo` at slow then starts in 1.48 ns and reads 23.5% low at code 15
(`short`), against 1.96 ns and 24.7% with the first drivers.

| Worst strobe error, % (-20 / 85 C) | tt | slow | fast |
|---|---|---|---|
| Drivers of 1 to 4 um | 0.83 / 1.61 | 5.42 / 3.38 | 4.38 / 4.95 |
| Scaled drivers | 0.83 / 1.62 | 1.94 / 2.35 | 1.76 / 2.80 |

Both rows are from `signoff sim build/work.toml dac_settle --corner C --at temp=-20,85` on the
schematic. What is left has two causes. At slow the strobes read E's offset from VB and the base
resistors (see "Settling floor from VB"). At fast, 85 C DUM sits about 150 mV above E at code 0000,
because QD's base is on VDD and VB sits 260 mV below VDD there. The bits that move to DUM then lift
NBIAS by 1.9 mV and the strobe of code 0000 reads 2.80% high.

These were tried on copies of the bench with the scaled drivers and dropped.

| Trial | tt, % | slow, % | fast, % | Why it was dropped |
|---|---|---|---|---|
| Mirror units at L = 1 or 2 um, same W/L | | | | a unit's slope at 0.2 V falls only from 0.104 to 0.086 and 0.071%/mV at slow, -20 C, and from 0.095 to 0.060%/mV at fast, 85 C, for 4 to 16 times the gate area |
| DUM from two Nx 6 npn13G2 with their bases on VB through 5.9 kOhm (needs a VB pin on the DAC) | 1.28 / 2.07 | 1.24 / 3.20 | 1.18 / 1.24 | the base current no longer changes with the code and NBIAS stays still, but EN now loads VB with the base current of all 27 units, so the first strobe at slow, 85 C reads 3.2% high |
| R1 and R2 halved to about 2.9 kOhm | 0.81 / 1.55 | 1.96 / 2.26 | 1.57 / 2.56 | the base node settles faster, but VB's offset stays and the tank carries twice the base resistors' load |
| SN widened to 40 um | 0.66 / 1.37 | 2.11 / 2.65 | 1.53 / 2.35 | no gain at slow |

DUM matters as much as VB at slow, -20 C and at fast, 85 C. With DUM held at E by an ideal source in
a trial, the worst strobe falls from 1.94% to 1.08% at slow, -20 C and from 2.80% to 1.03% at fast,
85 C. A DUM referred to E inside the DAC (QD at Nx 10 with its base on a diode-connected npn13G2 that
stands on E, fed with 160 uA from PG and with the same current taken back from E by an NBIAS mirror)
reached 1.48% and 1.08% there. It was not kept, because the feed has only 80 mV across it at slow,
-20 C, so the diode gets about half its current and the settled current at code 0111 rises by 2.3%.

The dummy trial shows that the rest of the floor comes from the pin's load, not from the DAC. With
the same dummy and, for the trial only, an ideal keeper on VB that draws the base current of all 27
units while EN is low, VB's load never changes and the worst strobe falls to 0.86% at tt, 85 C,
0.41% and 0.65% at slow, -20 and 85 C, and 0.83% at fast, 85 C. A real keeper must follow the
npn13G2's current gain, which spans 290 (slow, 85 C) to 2016 (fast, -20 C) for the 27 units, so a
fixed sink cannot replace it, and an npn13G2 keeper at the units' own current would draw 5.8 mA with
EN low.

A buffer for VB inside the core (a follower from the pin and a diode back up, fed by a PMOS
source) cannot work at slow, because VB (1.155 V) sits above VDD (1.14 V) and the PMOS source has no
headroom. A cascode on the mirror needs about four thermal voltages across each device, about 0.25 V
at 85 C, which E does not give (see "Cascode on the mirror").

## Comparator decides on its own mismatch

With mismatch drawn (`det_mm`, seeds 1 and 2 at tt, slow and fast), the double-tail comparator read 0
at every strobe even with VREP 0.5 V below VDET. Its latch is live from CLK's rising edge, before the
input stage has lifted D1 or D2, so the latch resolved on the mismatch of its own devices (OA fell to
0.79 V while D1 and D2 were still at VSS). The StrongARM replaced it, and `det_mm` now completes every
sample. A decision that is still between the rails a cycle after its strobe sits on the trip point, and
`det_mm` takes it as such.

## Output current against E

The mirror is unchanged at L = 0.5 um, so the DAC's output still rises by about 30% from 0.15 to
0.5 V on E. The table gives the current at code 0111 with E held by a source.

| Corner, temperature | 0.15 V, mA | 0.2 V, mA | 0.5 V, mA | Rise from 0.15 V |
|---|---|---|---|---|
| tt, -20 C | 3.050 | 3.221 | 4.049 | 33% |
| tt, 85 C | 3.235 | 3.445 | 4.247 | 31% |
| slow, -20 C | 2.814 | 2.973 | 3.653 | 30% |
| slow, 85 C | 3.024 | 3.221 | 3.917 | 30% |
| fast, -20 C | 3.271 | 3.452 | 4.368 | 34% |
| fast, 85 C | 3.471 | 3.696 | 4.563 | 31% |

## Needed tail current

The tank amplitude grows linearly with the tail current above a threshold, A = k Rp (I - I0). On the
schematic with the first coil (51 pH), a stepped tail current gave k = 0.83 to 0.93 at band codes 0, 15
and 31, every corner and both temperature ends, so the conversion itself hardly spreads. The spread of
the needed current came from Rp (109 to 243 Ohm, 2.2:1) and from I0, the start-up threshold, which rose
from about 0 at fast, -20 C to 2.2 mA at slow, 85 C, band code 31, because gm falls with temperature and
only part of the swing reached the bases. The base coupling grew from 54 to 96 fF, which cut I0 there
to 0.9 mA, and VB rose by 60 mV (270 mV of rppd in the generator), which holds E above 0.15 V at the top
of the range. That gave a spread of 2.6:1.

The drawn wiring then forced the coil down to 26.5 pH (see "Wiring of the drawn tank"). At band code 0,
fast, -20 C the tank's Rp rose to 275 Ohm, while at band code 31, slow, 85 C it fell to 105 Ohm and code
15 swung only 0.34 V (`make amp-map`, schematic with the drawn loads, 2026-12-21). The needed current
now runs from under 3 mA to about 6.7 mA, about 3:1, and the amplitude map holds the table.

A PTAT law for IREF (50 uA at 27 C, 42 uA at -20 C, 60 uA at 85 C) was tried with a 208 uA unit, to give
the hot corners more current. It starved band code 31 at slow, -20 C, which calibrated to code 15 with
`short` and 37.6% low (`cal_lo`, 2026-12-21), because the slow corner needs the most current at both
temperature ends. IREF stays constant. On the back-annotated schematic a 215 uA unit left band code 31
at slow, -20 C 24.7% low at code 15 and band code 0 at fast, 85 C 15.9% high at code 0, both inside
the 25% rows, while band code 31 at slow, 85 C stayed 32% low (open). The extraction moved the unit to
226 uA (note "Unit current on the extraction").

## Unit current on the extraction

On the extracted core with the 215 uA unit, band code 31 at slow, -20 C calibrated to code 15 with
`short` and 28.3% low, past the 25% row, while band code 0 at fast, 85 C ended 14.6% high at code 0
(`signoff sim`, 2026-12-21). The unit is now 226 uA (the reference at 17.7 um against the 80 um
unit), which gives 24.4% short and 22.4% over at those two corners (clean-clone run,
2026-12-21). Both rows are met with little margin, since the spread of the needed current is
the open item.

## Wiring of the drawn tank

The schematic carried 10 fF of estimated wiring on each of TP and TN. The first drawn core, a single
column of 31 units with 19 um TopMetal2 spines, extracted 82.8 fF on TP (26.1 fF to VSS, 14.5 fF to TN,
4.9 fF to E under TP alone), and every unit's inner node gained about 6 fF. The tank's code-31 to code-0
capacitance ratio fell from 1.70 to 1.34, and with the coil at 47 pH band code 0 reached only 51.45 GHz at
slow, 85 C and band code 31 47.40 GHz at fast, 85 C (`.ac` on the extraction). Two more passes split the
column about the pair, narrowed the spines to 13 um at 20 um, took E off TopMetal1 and shortened the
inner nodes: TP and TN now carry 65 fF (25.5 fF to VSS, 6.5 fF between them) and each inner node about
5 fF, with 10.4 pH of wiring inductance in series with the bank. The ratio of band code 0 at slow to band
code 31 at fast, both at 85 C and with one coil, rose from 1.085 to 1.098 on the extraction (`.ac`),
against the 1.086 that 63 and 58 GHz need with no margin at all.

In the oscillating tank the span is smaller still, because band code 31 at fast, -20 C runs highest and
the large-signal frequencies sit below the small-signal ones. With the coil at 26.5 pH, band code 0 at
slow, 85 C reads 64.41 GHz (2.2% over 63 GHz) and band code 31 at fast, -20 C 60.23 GHz, over 58 GHz
(`tune_hi`, `tune_lo`, schematic with the drawn loads, 2026-12-21), a ratio of 1.069 against 1.086. The
coil keeps the top row with its margin, and the bottom row stays on the open list. The
levers left are a unit floorplan with the bias resistors beside the shunt devices (each fF off an inner
node moves the ratio by about 0.013), a larger varactor swing, which widens every band at the low end,
and a larger unit MIM, which raises the switched share at the cost of the unit's Q.

## Varactor gate bias and the bottom of the range

The varactor's gates sit at VDD/2 through rhigh, so at VTUNE = VDD the PMOS is only about 0.15 V past
inversion and the tank's swing might pull it out of inversion for part of each cycle. To test that
before drawing it, a resistor from the gates' bias node to VSS was added to a copy of the extraction,
moving the bias to 0.38 and 0.29 VDD. `tune_lo` at fast, -20 C (tail code 15, 0.90 V of swing) read
58.852 and 58.845 GHz against 58.891 GHz (plain ngspice on the run's own deck, 2026-12-21), so the
varactor's compression is not what narrows the range, and the bias was left at VDD/2.

With the coil at 26.3 pH on the extraction, band code 0 at slow, 85 C reads 63.67 GHz and band code
31 at fast, -20 C 59.05 GHz (`signoff sim`, 2026-12-21), a ratio of 1.078 against the 1.086 that 58
to 63 GHz needs. Three passes of the tank's layout, the coil's centring and the varactor's bias have
been tried. A fourth trial widened the unit MIMs in a copy of the extraction, with the npn13G2
switches unchanged: at 2.4 um the span is 1.089 (62.73 and 57.58 GHz) and at 2.5 um 1.098 (61.69 and
56.17 GHz), with the coil at 26.3 pH (plain ngspice on the runs' own decks, 2026-12-21). Either is
enough for both rows once the coil is re-centred, but the 9 to 18% more unit capacitance on the same
switches lowers the bank's Q at band code 31 by about as much, where the calibrated amplitude is
already short at slow. The switches were then resized with the MIM (note "Span of the bank at a fixed
Rp").

## Span of the bank at a fixed Rp

The range's span is the ratio of band code 0 at slow, 85 C (VTUNE at 0 V, tail code 0) to band code 31
at fast, -20 C (VTUNE at VDD, tail code 15). `tune_hi` and `tune_lo` read 63.77 and 59.04 GHz on the
extraction, a span of 1.080. With the project's 1% top margin both rows need 63.63 / 58.0 = 1.097 in
those benches. Band code 0 oscillates about 2.3% under its small-signal resonance and band code 31 about
0.7% under it, so the same rows need a small-signal span of about 1.115.

### Method

Each version was simulated on a copy of the reduced extraction with the units' MIMs, npn13G2 devices and
base resistors edited in place. For each version the coil was re-centred so that band code 0 at slow,
85 C resonates at 65.11 GHz on `.ac`, the figure that gives 63.63 GHz in `tune_hi` with the present unit. The span is
that frequency over the resonance of band code 31 at fast, -20 C. Rp is the real part of the
differential impedance at the resonance of band code 31 with VTUNE at VDD, from the same deck as
`core_ac` with the coil's ldiff as a parameter. The unit's C on, C off and Q on come from the circuit
of `ssap_q` at tt with the same edits. The 2.5 um unit was also drawn in a scratch copy of the layout
script and extracted, and its resonances and Rp lie within 0.05% of the edited copy, so the copies
stand for the drawn versions.

### Versions

| MIM, um | npn13G2 Nx, series / shunt | Base resistor length, um | C on / C off, fF | Q on | Coil, pH | Span | Rp at band code 31, slow, -20 C, Ohm | Rp at band code 31, tt, Ohm |
|---|---|---|---|---|---|---|---|---|
| 2.3 (present) | 1 / 1 | 1.9 | 8.26 / 4.08 | 16.3 | 26.46 | 1.097 | 107.1 | 128.0 |
| 2.3 | 1 / 1 | 1.0 | 8.26 / 4.09 | 17.0 | 26.47 | 1.097 | 108.7 | 129.6 |
| 2.35 | 1 / 1 | 1.0 | 8.62 / 4.17 | 16.3 | 25.98 | 1.104 | 104.8 | 125.3 |
| 2.4 | 1 / 1 | 1.9 | 8.97 / 4.25 | 15.0 | 25.51 | 1.111 | 99.5 | 119.5 |
| 2.45 | 1 / 1 | 1.9 | 9.34 / 4.33 | 14.4 | 25.06 | 1.117 | 95.9 | 115.5 |
| 2.5 | 1 / 1 | 1.9 | 9.71 / 4.41 | 13.9 | 24.62 | 1.124 | 92.5 | 111.5 |
| 2.5 | 2 / 1 | 1.9 | 9.75 / 5.54 | 24.0 | 22.19 | 1.085 | 113.5 | 134.0 |
| 2.6 | 2 / 1 | 1.9 | 10.52 / 5.78 | 22.2 | 21.28 | 1.097 | 106.5 | 126.4 |
| 2.6 | 2 / 1 | 1.0 | 10.53 / 5.78 | 23.3 | 21.28 | 1.097 | 108.2 | 128.1 |
| 2.7 | 2 / 1 | 1.9 | 11.33 / 6.01 | 20.6 | 20.44 | 1.109 | 100.0 | 119.2 |
| 2.9 | 2 / 1 | 1.9 | 13.02 / 6.46 | 17.9 | 18.92 | 1.134 | 88.3 | 106.1 |
| 3.0 | 3 / 1 | 1.9 | 13.94 / 7.73 | 23.5 | 16.51 | 1.112 | 94.8 | 112.9 |
| 2.6 | 1 / 2 | 1.9 | 10.49 / 5.11 | 14.9 | 22.57 | 1.118 | 91.0 | 109.7 |
| 2.8 | 2 / 2 | 1.9 | 12.17 / 6.67 | 20.8 | 18.84 | 1.106 | 96.4 | 115.1 |

For a fixed Rp at band code 31 no version gives more span than the present unit. Along the Nx 1 line
each 0.01 of span costs about 5.4 Ohm (5%) of Rp at slow, -20 C. Nx 2 series devices raise the unit's
Q, but their off capacitance takes the span back, and at equal span they give the same Rp as Nx 1
devices within 1 Ohm. Nx 2 shunts and Nx 3 series devices do worse. Base resistors of 1.0 um raise the
base current from 152 to 254 uA a unit at tt and Rp by only 1.5%, because the saturated devices' own
series resistance sets most of their loss.

The coil, not the switches, sets this trade. Its Q is fixed at 15, so its share of Rp falls with its
inductance, and every fF of switched capacitance added for span needs a smaller coil. The 2.35 um unit
with 1.0 um base resistors keeps the unit's Q at 16.3, yet Rp at band code 31 falls 2.1%, and the 2.7 um
unit with Nx 2 series devices raises the Q to 20.6 and still loses 6.6%, with the coil at 20.4 pH.
With the bank's devices made almost lossless (Nx 10), Rp at band code 31 at slow, -20 C rises only to
170 Ohm, so the bank takes about 37% of the tank's conductance there.

### Drawn 2.5 um unit

The 2.5 um unit was drawn with Nx 1 devices (plates placed on the same centres) in a scratch copy of the
tree and run with the coil at 24.6 pH, in plain ngspice on the runs' own decks.

| Figure | Present unit, 26.3 pH | 2.5 um unit, 24.6 pH |
|---|---|---|
| `tune_hi` at slow, 85 C, GHz | 63.77 | 63.50 |
| `tune_lo` at fast, -20 C, GHz | 59.04 | 57.53 |
| Span in the benches | 1.080 | 1.104 |
| `tune_hi` amplitude at slow, 85 C, V | 0.333 | 0.296 |
| `tune_lo` amplitude at fast, -20 C, V | 0.948 | 0.803 |
| Rp at band code 31, slow, -20 C (`.ac`), Ohm | 106.9 | 92.4 |

With the coil at about 24.35 pH both tuning rows would be met. The tank amplitude at tail code 15
falls 15% with Rp, however, and band code 31 at slow, -20 C already calibrates 24.4% short at the top
tail code, so the 2.5 um unit would move `amplitude_bottom` past its 25% limit. It was not adopted.

### Inner-node wiring

The extraction puts about 2.7 fF to VSS and 1.9 fF to other nets on each inner node of a unit, against
about 8 fF of the devices' own. With that wiring removed from a copy, the span at the present coil is
1.143 and Rp at band code 31 stays at 106.5 Ohm, so this is the lever that widens the span at a fixed
Rp, at about 0.01 of span per fF taken off each inner node. On the middle unit, node A carries 2.45 fF
to VSS, 0.74 fF to B (which counts twice in the differential mode), 0.56 fF to the base of Q2 and Q3,
0.46 fF to TP and 0.21 fF to MID. Three local changes were drawn in a scratch copy of the layout
script and extracted:

| Change | Inner node to VSS / to other nets, fF |
|---|---|
| Present unit | 2.73 / 1.95 |
| VSS strap on metal 2 along the top of the unit moved 0.1 um away from the inner nodes' metal 3 | 2.71 / 1.95 |
| Metal 3 straps of A and B at half width (0.2 um) | 2.69 / 1.90 |
| Substrate ring contacts of the series pair left out | 2.71 / 1.96 |

With the strap moved, band code 0 at slow, 85 C read 65.257 GHz against 65.258 GHz on `.ac`. A narrower
strap keeps its edges, which carry most of a wire's capacitance in this extraction, so only shorter
straps, a tighter row of devices and smaller via stacks under the plates would take fF off. Closing the
row needs about 1.8 fF off each inner node, which needs a new unit floorplan. It was not drawn in this
pass.

Outside the bank, a copy of the extraction with twice the varactor's PMOS devices gives a span of 1.1015
at the present coil, with Rp at band code 31 unchanged at 107.1 Ohm, because the varactor's Q is about
150. A larger varactor swing with its own MIMs, or less fixed capacitance on the unit's inner nodes,
can widen the span without costing Rp. The unit stays at 2.3 um with Nx 1 devices and 1.9 um base
resistors, the coil stays at 26.3 pH, and `tune_bottom` stays open.

### Results of the kept bank

These come from `signoff sim` on the extracted core (`core_ac` through the core's configuration).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| `tune_hi`, band code 0, GHz (-20 / 85 C) | 66.64 / 66.19 | 64.35 / 63.77 | 69.08 / 68.72 | at least 63.0 |
| `tune_lo`, band code 31, GHz (-20 / 85 C) | 56.68 / 56.37 | 54.50 / 54.09 | 59.04 / 58.80 | at most 58.0 |
| `ssap_q`, C on / C off, fF | 8.26 / 4.08 | 9.01 / 4.46 | 7.49 / 3.71 | |
| `ssap_q`, Q on / ratio to the NMOS unit | 16.3 / 1.23 | 12.1 / 1.06 | 23.0 / 1.66 | ratio at least 1.2 |
| `bank_mm`, least step over 10 samples, fF | 3.27 | | | at least 0 |
| `core_ac`, least overlap, MHz | | 477 | | at least 150 |
| `cal_lo` at -20 C, amplitude error, tail code | | 24.4% short, 15 | | at most 25% |

## Extracted core in a transient

Magic writes each MOS finger of the core as its own device (about 1,500 of them, 288 of them dummies
with every terminal on VSS) beside about 7,000 capacitances. With ngspice's default Sparse 1.3 solver,
`tune_hi` at slow, 85 C on that netlist did not finish 0.4 ns in 43 CPU minutes, so the first drawn
core was simulated as the schematic carrying its wiring as back-annotated loads. Two changes made the
extraction fast enough for every transistor bench:

- The KLU solver (`klu` in the benches' options) ran the same run in 7 minutes. On the schematic it
  gave 64.3898 GHz both ways in 77 s against 90 s, and cut `core_ac` at slow to 5 minutes.
- `layout/reduce_extraction.tcl` joins the fingers that share all four nets, W and L into one device with
  m, with their mean junction areas, and drops the dummies. The run then took 72 s and read
  62.978 GHz and 0.159 V, against 62.980 GHz and 0.161 V on Magic's own netlist.
- The same script moves each coupling capacitance under 0.1 fF (about 4,800 of 7,000) to ground at
  both of its nets, which keeps every net's total. The first 6 ns of `cal_lo` at slow then took 150 s
  against 181 s.

KLU failed in two benches, which therefore keep Sparse with their own `.options sparse` line. `pn`
stopped with "Noise simulation is not (yet) supported with 'option KLU'", and `dac_settle` lost its
operating point at slow, 85 C ("timestep too small") and settled code 4 with no tail current at fast,
-20 C (signoff run, 2026-12-21). The first run of `osc` on the extraction also failed on its probes,
because the extraction flattens the core's inner nets (xpair/bp becomes xpair_bp), so the calibrating
and amplitude benches now probe the flattened names.

The benches in `signoff/kokum.toml` now simulate the reduced extraction, which signoff matches against
the schematic before each run. It reads lower than the back-annotated schematic did: at slow, 85 C
band code 0 reads 65.07 GHz on `.ac` against 65.90 GHz, and band code 31 at fast, -20 C
58.89 GHz in `tune_lo` against 60.23 GHz (`signoff sim`, 2026-12-21). The loads came from an earlier
extraction and carried no junction areas, which the schematic netlist leaves out. How much of the
difference each accounts for was not separated.

## Drivers of the drawn DAC

On the extraction the core started about 1 ns later than on the schematic. The EN pin carries 144 fF
of drawn wiring behind its 1 kOhm source, and ENB 146 fF with the 160 um gate of SP behind a 2 um NMOS,
so ENB took until 1.3 ns to fall at slow, 85 C and E left its idle level of 0.71 V only after 1.0 ns.
`tune_hi` then read 62.98 GHz at 0.16 V at its 2.4 ns window, and 63.60 GHz at 0.27 V when run to 6 ns.
The bit drivers scaled with their switches and the larger ENB inverter (6 and 3 um, note "Bit switches
at a code change") brought the tank up in time: `tune_hi` at slow, 85 C reads 63.505 GHz at 0.304 V on
the extraction (`signoff sim`, 2026-12-21). The drawn bit nets still carry 75 to 100 fF each.

## Trial decisions on the extracted core

On the extraction, `osc` calibrated the 60 GHz band to tail code 3 at tt and read 0 at that code in
the confirmation, so `decision_at_cal` failed at tt and fast, and at slow the code below the
calibrated one also read 1 (clean-clone run, 2026-12-21). A copy of the tt run that printed the
detector every 0.5 ns showed the trial of code 3 after code 7 judged 1 while VDET sat 30 mV under
VREP. Bit drivers three times wider (m = 3 on the 40 devices in a copy of the extraction) changed
nothing, so the drawn bit nets were not the cause.

A plain ngspice run of the same deck with the logic replaced by a step of the tail code from 7 to 3,
landing 0.5 ns before a strobe as in a search, printed the tank, the detector and the comparator's
inner nodes every 50 ps (2026-12-21):

| Time after the code lands | Tank amplitude | VDET - VREP | LP - LN | GP - GN |
|---|---|---|---|---|
| 0.2 ns | 0.543 V | +27.0 mV | +23.9 mV | +96 mV |
| 0.5 ns (strobe) | 0.511 V | +12.9 mV | +16.9 mV | +102 mV |
| 0.8 ns | 0.386 V | -31.5 mV | -3.3 mV | +29 mV |
| 1.0 ns | 0.409 V | -36.7 mV | -15.9 mV | -17 mV |
| 1.5 ns (next strobe) | 0.409 V | -34.6 mV | -26.7 mV | -109 mV |

The tank's amplitude starts to fall about 0.2 ns after the code lands and settles, with a small
undershoot, 0.8 ns after it. The comparator's PMOS level shifters (MF1 and MF2, on about 66 uA each
into the preamplifier's gates) then follow with a time constant of about 0.3 ns, so LP - LN reaches
its settled -28 mV only about 1.3 ns after the code lands. The strobe 0.5 ns after landing therefore
judged the old code. The fix is in the logic: each trial is now judged by the second strobe after its
code lands, 1.5 ns later, and takes four cycles (note "Logic delay and trial timing"). The logic's
testbench gives its comparator model a settling time of 1.2 ns after a code lands, so a three-cycle
trial now fails eight of its cases. With four-cycle trials `osc` at tt calibrated code 6 and read 1
at it and 0 at code 5 (`signoff sim`, 2026-12-21). The trials have since grown to five cycles (note
"Comparator input carried over between trials").

## Logic delay and trial timing

The routed logic is held to 1.0 ns from CLK's falling edge to its outputs, so a code lands on the DAC
1.0 ns after the edge that issued it. The tank settles about 1 ns after the code lands, and the
comparator's followers and preamplifier need about 1 ns more (note "Comparator input carried over
between trials"), so the third strobe after the code lands judges it, 2.5 ns later. A strobe's decision
is held by the comparator's SR latch until the next strobe has decided, so the logic captures CMP on
the rising edge after that strobe and uses it on the next falling edge. `cmp_alt` reads CMP within 10%
of the right rail 50 ps before that edge at every corner; no bench times CMP's own delay (note "CMP
timed as the latch's split"). A trial therefore takes five cycles, and a whole search with its two
confirmations takes 32 cycles, the first trial's wait included. `osc` simulates 40.7 ns, and `cal_hi`
and `cal_lo` simulate 36.4 ns of search and a 7 ns restart. To keep them near 12 CPU minutes their step
is at most 1.25 ps, with `abstol` at 1 nA and `vntol` at 10 uV. Against 1 ps steps and the default
tolerances, `osc` at tt calibrated the same code 6 with the same decisions, read the amplitude 0.15%
lower and the frequency 0.16% lower (61.21 against 61.31 GHz), and took 715 s against 927 s (`signoff
sim` with four-cycle trials, 2026-12-21). The calibrating runs' frequencies therefore read about 1.5%
low, while the tuning benches keep 0.75 ps.

## Amplitude read on the last step's overshoot

With four-cycle trials, `osc` at tt read 0.581 V at code 6, against 0.549 V at code 7 and 0.477 V at
code 5 in a run of fixed codes. The bench measured 20 cycles 0.5 ns after `done`, and `done` lands
with the step from the code below back up to the calibrated code, which overshoots by about 0.1 V
for 0.8 ns. The window now starts 1.5 ns after `done`, as a trial's strobe does, and the run is 1 ns
longer for it.

## Tank noise breakpoints

The benches kick the tank's start-up with its thermal noise, a current of 3 uA rms across TP and TN
drawn every 5 ps. As a `trrandom` source it set a breakpoint at every draw for the whole run, and
ngspice cuts its step after each breakpoint. A 3.3 ns run of the extracted oscillator took 5285 time
points and 111 s with the source, and 3362 points and 70 s without it (plain ngspice, 2026-12-21),
while a looser `abstol` and `vntol` saved only 10% and a larger `trtol` or `reltol` nothing. The noise
in the calibrating runs is now a generated piecewise-linear source (`benches/tank_noise.tcl`,
fixed seed) that is zero outside windows around each start-up, 4 to 6.5 ns and 32 to 34.5 ns around
the search's EN and the restart. Once the tank swings, 3 uA of noise moves no figure that they print.
The fixed-code runs keep the `trrandom` source, because their frequency reading depends on the step
pattern: the steps after each breakpoint are short, and the trapezoidal rule's error grows with the
step. `tune_hi` at slow, 85 C read 63.77 GHz with `trrandom`, 63.57 GHz with the generated source
over the whole run and 63.51 GHz with it only up to 2 ns (`signoff sim`, 2026-12-21). That scatter
of 0.4% sits on top of the 0.76% by which 0.75 ps steps read low (design review, R15).

## Tuning window after start-up

The tuning benches read 20 cycles from 2.4 ns after EN. To check that the drawn core with its DAC
drivers has started by then, the decks of `tune_hi` at slow, 85 C and `tune_lo` at fast, -20 C were
run to 4.2 ns and read again from 3.6 ns (plain ngspice on the runs' own decks, 2026-12-21). Band code
0 read 63.774 and 63.788 GHz, while its swing still fell from 0.333 to 0.297 V, and band code 31 read
59.037 and 59.036 GHz at 0.95 V. The frequency at 2.4 ns is therefore within 0.02% of the later one,
and at band code 0 on the low side.

## Detector hold after a step down

With the faster StrongARM, `osc` at tt calibrated the 60 GHz band to tail code 1 instead of 3, and the
confirmation of code 1 read 0. The search read code 1 at the first strobe after the step down from
code 3, while the detector's hold was still falling: the larger input followers couple a larger kick
into VDET at each strobe, the peak detector refills the downward part at once, and only its 100 uA sink
removes the upward part. The sink is now about 200 uA, so the 0.5 pF hold falls 0.4 V/ns and follows a
step down within the 0.5 ns before a strobe, and the replica's sink ratio was re-centred to 7.5 for it
(9.5 and 5.9 read 13 mV off either way, `det_mm` at tt). `decision_at_cal` was then met at every
corner on the schematic core with its back-annotated loads. On the extraction it fails again (note
"Trial decisions on the extracted core").

## Detector mismatch

`det_mm` read VDET minus VREP at the target amplitude with a 3 sigma of -23.9 mV at slow and
+23.3 mV at fast (10 seeds), against 10 mV. The kit draws npn13G2 mismatch as one area factor for
each instance (sigma 10%, whatever Nx is), so a device's Vbe spreads by about Vt times 0.1 at low
current and by more near its knee, where re, high injection and self-heating follow the same factor.
A larger Nx therefore does not reduce the spread, and only separate instances average it.

### Split of the spread

The spread was split as for the comparator, with mismatch on one group only (seeds 1 to 10, the
comparator without mismatch). Figures are sigma in mV.

| Devices with mismatch | tt | slow | fast |
|---|---|---|---|
| detector followers Q1, Q2 | 3.32 | 2.93 | 3.72 |
| replica followers Q3, Q4 (first version) | 4.78 | 4.69 | 4.91 |
| sinks and switches M1 to M4 | 0.61 | | |
| every device of the first version | 6.11 | | |
| replica followers Q3 to Q18 and R1 (present) | | | 1.43 |

Each replica device of the first version carried 750 uA DC, a third of its knee current, and spread
by about 6.8 mV at tt against 4.7 mV for a detector follower, whose average current is 100 uA. The
followers' share falls only slowly with their current: 3.18, 3.72 and 4.74 mV at fast with a 100, 200
and 400 uA sink.

The mean moved with temperature as well. With no mismatch and no comparator, VDET minus VREP read
-6.6, -1.6 and +3.4 mV at slow, tt and fast, and -5.2, -1.6 and +3.6 mV on the tt models at -20, 27
and 85 C. The replica's self-heating gives a fixed 3.5 mV of it. By calculation, the peak factor of the
followers' current pulses, which falls as the temperature rises, gives about 4 mV of the drift.

### Replica

The replica is now 16 separate Nx 1 followers (Q3 to Q18) at about 94 uA each, on the same 1.5 mA
sink, with their emitters joined through R1 (rppd, 20 by 3.6 um, about 50 Ohm) onto VREP. At this
density VREP follows VDET over temperature, and R1 lowers VREP by the 80 mV of Vbe that the lower
density saves. The drop across R1 follows the replica sink, which rises by about 13% from slow to tt
and again to fast with VREP and the supply, while R1 moves by 10% against it with the resistor
corner. The follower count sets how far the mean drifts against that:

| Replica followers | R1 | slow, mV | tt, mV | fast, mV |
|---|---|---|---|---|
| 2 (first version) | none | -6.5 | -1.6 | +3.5 |
| 4 | none | -35.8 | -32.4 | -29.4 |
| 4 | 20 by 1.5 um | -1.4 | +4.0 | +8.3 |
| 8 | none | -58.2 | -57.2 | -57.2 |
| 12 | none | -69.6 | -70.1 | -72.0 |
| 16 | none | -77.1 | -78.7 | -82.1 |
| 16 | 20 by 3.54 um | -2.7 | -0.1 | -1.0 |

These are nominal figures with no comparator. With the comparator in place and R1 at 3.6 um, the
nominal reads -1.3, +1.6 and +1.2 mV. A first cut at 3.5 um, shortened where it should have been
lengthened, read -3.3, -0.4 and -0.9 mV nominal and a mean of -1.2, -3.7 and -2.1 mV over the ten
seeds.

The replica's supply current and its load on VTGT are unchanged, and no device was added on TP or
TN. Note that VREP's drop now scales with the sink current itself, where the first version's
Vt ln term was common to both sides. VDET minus VREP therefore moves by about 0.8 mV per percent of
error in the NBIAS current. In `det_mm`, whose NBIAS is a bare diode, the difference at the strobe
1.5 ns after EN read 17.5 mV above its value at 3.5 ns (2.7 mV before), and 6.9 mV at 2.5 ns (slow,
no mismatch). In the IP the DAC drives NBIAS through about 30 Ohm. The bench's `altermod` loop
names Q1 to Q18 by number, so it must follow the count.

### Other attempts

| Change | Result | Kept |
|---|---|---|
| Replica of two Nx 8 devices on the same sink | replica sigma 3.16 mV at fast (from 4.91), from the lower density alone, with VREP 80 mV high. Matching the density needs 12 mA | no |
| Detector sink at 160 uA with a 0.41 pF hold, which keeps the hold's time constant | followers' sigma 3.76 against 3.91 mV at fast on the same seeds, with the hold at 15.2 times the comparator's input at slow | no |
| Two Nx 1 followers on each of TP and TN, present replica | followers' sigma 1.76 mV at fast (from 3.72), with 10.08, 11.08 and 8.96 fF on TP at tt, slow and fast (from 5.39, 5.83 and 4.86) | no, it loads the tank |

### Results

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| `det_mm`, mean - 3 sigma / mean + 3 sigma, first version, mV | -19.8 / 16.9 | -23.9 / 11.1 | -15.7 / 23.3 | within 10 |
| `det_mm`, mean - 3 sigma / mean + 3 sigma, present, mV | -9.5 / 11.2 | -11.0 / 7.5 | -11.6 / 11.7 | within 10 |
| `det_mm` sigma, first version / present, mV | 6.12 / 3.45 | 5.83 / 3.07 | 6.50 / 3.89 | |
| `det_cmp`, mean - 3 sigma / mean + 3 sigma, first version, mV | -26.0 / 28.0 | -20.9 / 29.5 | -31.8 / 25.4 | within 15 |
| `det_cmp`, mean - 3 sigma / mean + 3 sigma, present, mV | -18.3 / 11.3 | -17.6 / 13.6 | -18.1 / 14.7 | within 15 |
| Capacitance on TP at 60 GHz, first version and present, fF | 5.39 | 5.83 | 4.86 | no increase |
| Detector supply current in `det_mm`, first version and present, mA | 1.80 | 1.57 | 2.04 | about 2.5 |

The present figures come from `signoff sim` with 10 samples at each corner. Over seeds 11 to 30 at
fast, outside the sign-off seeds, the first version read -12.0 / 19.8 mV (sigma 5.30) and the present
one, with R1 at 3.5 um, -10.7 / 7.8 mV (sigma 3.08). The capacitance on TP is Im(Y)/omega from `.ac`
at the operating point with TP and TN at VDD. The hold itself is unchanged: with the tank stepped
from 0.29 to 0.25 V a side in 50 ps at slow, the hold falls 28 mV and sits within 2.0 mV of its
settled value just before the next strobe, in both versions. `tune_hi` at slow, 85 C still reads
64.39 GHz. `osc` at tt calibrates the 60 GHz band to tail code 7 with a 2.47% amplitude error, reads
1 at that code and 0 at the code below, and draws 23.19 mW.

The detector's own followers leave a 3 sigma of 8.8 to 11.2 mV over the ten seeds whatever the
replica, so `det_mm` stays open at about 11 to 12 mV. Two Nx 1 followers are the least tank load.
Meeting 10 mV needs more follower instances on TP and TN (about 5 fF on each node for a second pair)
or a trim.

## Run time of the mismatch benches

The mismatch benches run ten seeds at each of three corners, so the cost of one sample counts thirty
times. In the clean-clone run of 2026-12-21 they took about 78 of the 280 CPU minutes, 54 of them in
`det_mm`. All three were cut without changing their method or their circuit. Every figure was then
checked against the previous bench on seeds 1 to 10 at tt and slow, with both versions run through
`signoff sim` on the same machine.

### det_mm

With `rusage all`, one 2.8 ns transient at 0.4 ps gear steps (seed 1, tt) took 7044 time points, 22147
iterations and no rejected step in 17.8 s, 15.2 s of it in device loading. The run time was therefore
set by the largest step and by the seven transients of a sample, the nominal one and six halvings of
the VTGT shift from +-64 mV.

The tank signal is an ideal 60 GHz source, but the detector rectifies its peak, so det_err_mv reads
low by an error that grows as the square of the step. On the nominal transient of seed 1 at tt:

| Method, largest step | Time points in 2.8 ns | det_err_mv | Time |
|---|---|---|---|
| gear, 0.4 ps (previous) | 7044 | -1.824 | 17.8 s |
| gear, 0.8 ps | 3545 | -2.825 | 10.0 s |
| gear, 1 ps | 2845 | -3.607 | 8.2 s |
| trap, 0.8 ps | 3545 | -1.786 | 9.7 s |
| trap, 1 ps | 2845 | -1.944 | 8.1 s |

Both methods extrapolate to about -1.49 mV at a zero step, so gear at 0.4 ps reads 0.33 mV low and
trapezoidal steps of 0.9 ps read about as low. The bench now uses `method=trap` with 0.9 ps steps,
which take 3059 time points in 2.72 ns.

The hold charges within about half a nanosecond, but over the period before the strobe at 0.75 ns VDET
minus VREP read 0.75 mV above the same period before 1.75 ns (-1.46 against -2.21 mV, seed 1, tt).
Every trial therefore still strobes at 1.75 ns and reads CMP at 2.7 ns, where the logic captures it.
Only the 80 ps after that read were dropped, so a transient now ends at 2.72 ns.

The trip point lay 1.4 to 6.8 mV below det_err_mv on the previous bench at tt and slow, and at fast
from 0.03 mV above to 5.6 mV below it on the new one. The search now starts on det_err_mv +-8 mV, cut
at 0 mV where the nominal transient has already decided, and halves on the same 1 mV grid. An end of
the bracket that no trial has decided is tried last. If it does not flip, the bracket moves beyond it
by a span that doubles each time, up to +-64 mV as before. With decisions that are monotonic in the
shift, the search ends on the same 1 mV bracket as the old one. A sample took 2 to 4 trials (mean 3.2
at tt and at slow, 3.3 at fast) in place of 6.

| Seed | tt, det_err_mv before / after | tt, trip_err_mv before / after | slow, det_err_mv before / after | slow, trip_err_mv before / after |
|---|---|---|---|---|
| 1 | -1.824 / -1.859 | 3.5 / 3.5 | -3.984 / -4.017 | 6.5 / 6.5 |
| 2 | -5.287 / -5.322 | 8.5 / 8.5 | -7.109 / -7.141 | 10.5 / 10.5 |
| 3 | -0.099 / -0.136 | 1.5 / 1.5 | -2.284 / -2.319 | 5.5 / 5.5 |
| 4 | -3.552 / -3.588 | 9.5 / 9.5 | -4.997 / -5.030 | 11.5 / 11.5 |
| 5 | 2.828 / 2.791 | -0.5 / -0.5 | 0.213 / 0.177 | 3.5 / 3.5 |
| 6 | 5.566 / 5.528 | -0.5 / -0.5 | 2.877 / 2.839 | 2.5 / 2.5 |
| 7 | 2.425 / 2.388 | 0.5 / 0.5 | -0.475 / -0.510 | 3.5 / 3.5 |
| 8 | 4.376 / 4.339 | -0.5 / -0.5 | 1.753 / 1.717 | 2.5 / 2.5 |
| 9 | 0.725 / 0.689 | 5.5 / 5.5 | -1.886 / -1.923 | 8.5 / 8.5 |
| 10 | -0.503 / -0.539 | 6.5 / 6.5 | -2.713 / -2.748 | 9.5 / 9.5 |

det_err_mv moved by -0.032 to -0.038 mV on every seed, against a tolerance of 0.3 mV, and every
trip_err_mv is unchanged. A sample took 29 to 42 s at tt and 20 to 35 s at slow, against 117 to 132 s
and 111 to 136 s before.

Trapezoidal steps of 1 ps were tried first. They read det_err_mv 0.12 mV below the previous bench, and
seed 3 at tt moved its trip point by one grid step (1.5 to 2.5 mV). Its flip lies between -2.2 and
-1.8 mV with either method, and at exactly -2 mV gear at 0.4 ps read 1 where trapezoidal steps of 1 ps
read 0. That step alone moved the tt 3 sigma of `det_cmp` from 15.01 to 14.99 mV, so 1 ps was dropped
for 0.9 ps, which reads 1 there as before.

### cmp_mm

Each of the eight trials ran 3 ns at steps of at most 1 ps, though the inputs and the latch are still
between strobes. Letting the step grow to 5 ps cut seed 1 at tt from 28.6 to 7.7 CPU seconds in plain
ngspice, and the step control still takes the strobe edges and the decisions finely. At 10 ps (5.2 s)
the decision of seed 1 at slow at -0.75 mV moved, which shifted its offset by one 0.25 mV step, so the
bench uses 5 ps.

| Seed | tt, offset_mv before / after | slow, offset_mv before / after |
|---|---|---|
| 1 | -1.375 / -1.375 | -0.625 / -0.625 |
| 2 | 2.375 / 2.375 | 3.125 / 3.125 |
| 3 | 1.875 / 1.875 | 1.375 / 1.375 |
| 4 | -3.125 / -3.125 | -2.625 / -2.625 |
| 5 | 1.375 / 1.375 | 0.625 / 0.625 |
| 6 | 0.375 / 0.375 | 0.125 / 0.125 |
| 7 | 0.375 / 0.375 | 0.375 / 0.375 |
| 8 | -4.125 / -4.125 | -4.875 / -4.875 |
| 9 | 5.375 / 5.375 | 4.375 / 4.375 |
| 10 | -0.875 / -0.875 | -0.875 / -0.875 |

### bank_mm

Every one of the 64 operating points first spent the 100 iterations of the plain Newton start, failed,
and then converged by gmin stepping. With `.options noopiter` the bench goes straight to gmin
stepping: seed 1 at tt took 10139 iterations and 25.0 s in place of 16432 and 35.8 s. A larger gmin
factor (100) took 11868 iterations. All eleven printed figures, and the 64 capacitances behind them,
came out identical to the printed digits on every seed at tt and slow, so well within 0.5%. Four of
the figures are listed here, the same before and after.

| Seed | tt, bit0_ff | tt, bit4_ff | tt, step_min_ff | tt, step_max_ff | slow, bit0_ff | slow, bit4_ff | slow, step_min_ff | slow, step_max_ff |
|---|---|---|---|---|---|---|---|---|
| 1 | 4.290 | 66.673 | 3.505 | 4.522 | 4.676 | 72.742 | 3.836 | 4.927 |
| 2 | 4.114 | 67.040 | 4.113 | 5.002 | 4.489 | 73.137 | 4.488 | 5.440 |
| 3 | 4.164 | 66.313 | 3.267 | 4.658 | 4.542 | 72.357 | 3.582 | 5.072 |
| 4 | 4.147 | 67.353 | 3.911 | 4.581 | 4.525 | 73.470 | 4.272 | 4.990 |
| 5 | 4.331 | 66.619 | 3.383 | 4.331 | 4.722 | 72.687 | 3.710 | 4.722 |
| 6 | 4.240 | 66.741 | 3.775 | 5.078 | 4.625 | 72.817 | 4.126 | 5.522 |
| 7 | 4.177 | 66.866 | 3.831 | 4.287 | 4.557 | 72.951 | 4.184 | 4.676 |
| 8 | 4.096 | 67.023 | 3.918 | 4.487 | 4.470 | 73.118 | 4.278 | 4.889 |
| 9 | 4.237 | 67.268 | 3.685 | 4.403 | 4.622 | 73.380 | 4.033 | 4.797 |
| 10 | 4.297 | 67.652 | 3.464 | 4.703 | 4.685 | 73.789 | 3.795 | 5.120 |

### Fast corner

The old benches were not rerun at fast. There the new ones give the figures of the README's
clean-clone run to its last digit: mean - 3 sigma / mean + 3 sigma of -12.4 / 10.9 mV for `det_mm` and
-8.9 / 16.1 mV for `det_cmp`, 9.8 mV for `cmp_offset` and a least step of 2.95 fF for `bank_step`.

### Totals

For tt and slow together, the three benches took 18.1 CPU minutes through `signoff sim`, one sample at
a time, against 60.8 before on the same shared machine: `det_mm` 10.8 against 41.4, `cmp_mm` 2.2
against 10.0 and `bank_mm` 5.2 against 9.5.

## Operating points of core_ac

`core_ac` solves 64 operating points of the extracted core, one for each band code at each VTUNE
end, and the plain Newton start failed on them before gmin stepping found the point, as it did in
`bank_mm`. With `noopiter` the run goes straight to gmin stepping: at slow it read the same least
overlap of 476.84 MHz in 391 s of analysis, against 500 s before (`signoff sim`, 2026-12-21).


## Start-up read in its own window

`cal_hi` and `cal_lo` used to restart the oscillator 2 ns after `done` had taken EN low, read the
final amplitude over 20 cycles from 2.6 ns after EN and time start-up to 90% of that amplitude. A
start-up figure read that way cannot exceed about 2.97 ns for any waveform, a dead tank included, and
the restart began with VB, E, NBIAS and the dummy node still near their running values. Extended by
hand, `cal_lo` at slow (band code 31, tail code 15) swung 0.3815 V in the bench's window, 0.4170 V
5 ns after EN and 0.4196 V 8 ns after EN (design review, R24).

The two benches are now command benches (`benches/cal_restart.tcl`). The script writes two decks
around signoff's corner header (`$SIGNOFF_HEADER`: the kit's model sections of the corner, seed,
options, temperature and `vdd`) and the simulated cells (`$SIGNOFF_NETLIST`: the schematic detector,
comparator and buffer netlists, then the reduced extraction of the core, the same text as
`build/extracted/kokum_core_reduced.spice`). The first deck is the search of `kokum_cal_run.sp` from
`start`, which ends at `done`. The script reads the stored tail code from it and writes the restart
deck `kokum_restart.sp` at that code. The restart begins at an operating point with EN low and T3..T0
held at the code through 1 kOhm, and EN then rises through 1 kOhm with a 20 ps edge, as the logic's
output model drives it. Each deck is checked by `npn_list.tcl check` against the npn13G2 devices of
the cells it includes, and its log is passed on to signoff, which judges its errors.

`benches/tank_window.tcl` reads the restart's v(TP,TN) and measures two 20-cycle windows whose starts
lie 2 ns apart, the later one ending at the end of the run. The settled amplitude is the later
window's, `amp_settle_pct` is the difference of the two against it, and the project's own rows
`amp_settle_top` and `amp_settle_bottom` hold it under 1%. Start-up runs from EN's midpoint to the
first peak of |v(TP,TN)| that reaches 90% of the settled amplitude. The amplitude error, the LO swing,
the headroom figures and the detector error come from the later window, and `vce_max_v` from EN to
the end of the restart.

| `cal_lo`, slow, band code 31 | Warm restart | Settled restart |
|---|---|---|
| Tail code | 15 (`short`) | 15 (`short`) |
| Start-up, ns | 1.966 | 1.516 |
| Amplitude, V / error, % | 0.381 / 23.71 | 0.4230 / 15.40 |
| Windows 2 ns apart, % | | 0.13 |
| LO swing, mV | 395.1 | 437.1 |
| Largest collector-emitter voltage, V | 1.041 | 1.120 |

Both columns are `signoff sim` runs of 2026-12-21 on the extraction, the first on commit e62aa49. A
restart from the operating point overshoots to 0.443 V about 2 ns after EN and settles to 0.423 V by
4 ns, so the settled tank swings 11% more than the warm restart's window read. The windows end the
restart at 7 ns. At 6.4 ns `cal_hi` at slow read 1.44% between its windows, because its amplitude
still fell by 0.3% a nanosecond 4 ns after EN.

Start-up, the amplitude and the LO swing are read from interpolated peaks: a parabola through the three
points at each peak of |v(TP,TN)|. With 1.25 ps steps a single sampled peak at 60 GHz can read up to
2.7% low, and the parabola's error is under 0.1%, low. The first peak at 90% lies up to a quarter cycle
(4 ps) after the level is first crossed, so start-up reads late by at most that.

## Tank damped by the noise source's breakpoints

The first restarts drew the tank noise up to 4.5 ns, so that a late start would still have noise to
grow from. `cal_lo` at fast then read 0.5047 V at 4.0 ns and 0.5171 V at 4.6 ns, just after the noise
ended, and 1.03% between its windows. With the noise ending at 2.7 ns the same run reads 0.20%. The
piecewise-linear noise source sets a breakpoint every 5 ps, and ngspice takes a first-order step of a
tenth of the step after each. Such a step damps the tank: at 59 GHz a 0.125 ps backward-Euler step
loses about 0.1% of the amplitude, which acts as a Q of about 850 across the tank and lowers its swing
by about 1.4%, the size of the jump seen. The restart's noise now ends at 2.7 ns, 1.85 ns before
the first window. The tuning benches draw it from 0 to 2 ns, and the search from 4 to 6.5 ns as
before, 1.2 ns before its first strobe. While a `trrandom` source ran over the whole tuning run,
`tune_lo` at fast, -20 C read 0.9477 V against 0.9536 V with the noise over the start-up only.

## Frequency warping of the trapezoidal step

A trapezoidal step h advances an oscillation at w by 2 atan(w h / 2) instead of w h, so a run
oscillates low by about (w h)^2 / 12, and the error helps the maximum of `tune_bottom` (design
review, R28). `tank_window.tcl` takes the warping out: the tank's frequency is the w whose advances
over the measuring window's own steps add up to its 20 cycles. The bilinear map is exact for a linear
circuit at a fixed step. The run's harmonics, its nonuniform steps and the first-order steps after a
breakpoint are left, and the check below bounds them. `f_raw_ghz` is the frequency as simulated and
`f_step_err_pct` the correction, `f_ghz` over `f_raw_ghz` in percent. Zero crossings are the roots
of the cubic through two points either side, because a straight line between 1.25 ps points moves a
60 GHz crossing by up to 5 fs.

The method was checked on `tune_lo` at fast, -20 C (band code 31, VTUNE at VDD, tail code 15, plain
ngspice on the decks that `signoff sim` wrote on the extraction, 2026-12-21):

| Step | Tank noise | As simulated, GHz | Warping taken out, GHz | Correction, % |
|---|---|---|---|---|
| 0.75 ps | `trrandom` over the run | 59.0369 | 59.3576 | 0.543 |
| 0.5 ps | `trrandom` over the run | 59.2124 | 59.3613 | 0.252 |
| 0.25 ps | `trrandom` over the run | 59.3203 | 59.3605 | 0.068 |
| 1.25 ps | 0 to 2 ns | 58.3062 | 59.3418 | 1.776 |
| 1.0 ps | 0 to 2 ns | 58.6782 | 59.3494 | 1.144 |
| 0.75 ps | 0 to 2 ns | 58.9749 | 59.3568 | 0.648 |
| 0.5 ps | 0 to 2 ns | 59.1901 | 59.3609 | 0.289 |
| 0.25 ps | 0 to 2 ns | 59.3190 | 59.3619 | 0.072 |

Extrapolated as the step squared, the 0.5 and 0.25 ps runs give 59.3563 GHz with `trrandom` and
59.3619 GHz with the windowed noise, and the 0.75 and 0.5 ps runs 59.3528 GHz. Against the 0.25 ps
run, the corrected 0.75 ps figure of the tuning benches reads 0.009% low (5 MHz), and at the 1.25 ps
step of the calibrating runs 0.03% low. Both are under the 0.05% that the tuning rows allow. The
corrected figure no longer depends on the noise source's breakpoints: 59.3576 and 59.3568 GHz, where
the raw figures differ by 0.1%. The 0.75 ps runs took 78 s each way.

`tests/window/run.tcl` holds the measure to a synthetic 60 GHz tank seen through 1.25 ps trapezoidal
steps (58.925 GHz) and to ngspice's own trapezoidal run of a lossless 60.00 GHz LC tank at 0.75 ps.

## Tuning window on a slow start

With the noise over the start-up only, the planted follower fault (detector followers at Nx 8) left
band code 0 at slow, 85 C swinging 0.082 V in the tuning window, still growing, and the tuning
bench's guard of 0.1 V refused the run, which a fault check counts as a broken run rather than a
catch. The guard only has to refuse a tank that rings on its noise, about 0.3 mV, so
`tank_window.tcl` now refuses below 0.05 V. The faulted copy then reads 60.46 GHz at slow, 85 C and
61.47 GHz at slow, -20 C, against 63 (`signoff sim` on a patched copy, 2026-12-21), and a growing tank
reads its frequency at that small swing.

## The 60 GHz band of osc

`osc` ran band code 15 at VTUNE = VDD/2, which reads 61.21 GHz at its 1.25 ps step and about 62 GHz
with the step's error removed, while the power row holds the supply at 60 GHz (design review, R29).
Runs of the tuning deck at tt, 27 C and tail code 7 on the extraction, with the warping taken out,
read (plain ngspice on the decks that `signoff sim` wrote, 2026-12-21):

| Band code | VTUNE, V | GHz |
|---|---|---|
| 21 | 0.60 | 60.110 |
| 21 | 0.75 | 60.098 |
| 21 | 0.95 | 59.799 |
| 22 | 0.60 | 59.838 |
| 23 | 0.60 | 59.558 |

`osc` now runs band code 21 at VTUNE = 0.82 V, set at the top of `benches/osc.sp`, and reads
60.035 GHz after its calibration at tt. The supply takes 25.16 mW there at tail code 7, against
24.41 mW at band code 15 and tail code 6, and tail code 7 is one code short (note "Overshoot read as a
1 at the 60 GHz band"). The band and VTUNE must be chosen again once the tank changes.

## Overshoot read as a 1 at the 60 GHz band

With the previous DAC, which drove NBIAS hard whenever EN was high, `osc` at band code 21 read 0 at
its calibrated code in the confirmation at tt and at slow, and the trial that kept each code was found
to read a transient: at tt the start-up overshoot of the first trial, and at slow the overshoot of a
step up of the code, which swung 0.529 V 1 ns after the step against 0.482 V settled (`signoff sim`,
2026-12-21, extraction). The DAC now drives NBIAS hard only while SEARCH is high, and on it neither
transient reaches a strobe at band code 21 and VTUNE 0.88 V. The first trial (code 7) at tt swings
0.418, 0.416 and 0.422 V at its three last strobes, so it carries no overshoot. A step up from code 8
to 9 at tt swings 0.4769 V 1.5 ns after the code lands and 0.4760 V 2.5 ns after it, and from code 2
to 3 at fast 0.4795 and 0.4790 V, against 0.4760 and 0.4801 V settled. These are from plain ngspice on
copies of the decks that `signoff sim` wrote, with the detector's and comparator's nodes saved, before
the change of the next note.

The decisions still failed, for two other reasons. At tt a search trial judged code 9 at 1 while it
swung 4.8% under target, because the comparator's input still carried the previous trial's input (note
"Comparator input carried over between trials"). The detector also trips 3.4% (tt) and 5.2% (fast)
under target on the extracted tank (note "Trip point on the extracted tank"). At slow the band needs
more current than code 15 gives, so the search ends `short` and the confirmation of code 15 reads 0 as
it should. Code 15 swung 0.4118 V in its confirmation and 0.4088 V settled there, 18.2% under target
(`signoff sim` at slow on the extraction, before the change), which the amplitude rows judge. With
five-cycle trials it reads the same (next note).

The same overshoot was taken to calibrate band code 0 at slow to code 2 with its confirmation reading
0 (`cal_hi`, previous DAC). That case was not run again.

## Comparator input carried over between trials

At the 60 GHz band `osc` calibrated the tail to code 9 at tt and read 0 at it and at code 8, while
fast calibrated code 3 and read 1 and 0 (`signoff sim` on the extraction, four-cycle trials). A copy
of each deck that saved the detector and the comparator's inner nodes showed the search's trials. At
tt code 7 read 0, code 11 read 1, code 9 read 1 and code 8 read 0, and at fast code 7 read 1, code 3
read 1, and codes 1 and 2 read 0. The trial of code 9 at tt followed code 11, and its strobes read as
follows. Each value is taken at the strobe's rising edge, and the amplitude is half the peak-to-peak
of TP - TN over the 0.1 ns before it.

| Strobe after code 9 lands | Tank amplitude, V | VDET - VREP, mV | LP - LN, mV | GP - GN, mV | Decision |
|---|---|---|---|---|---|
| 0.5 ns | 0.5199 | +13.5 | +16.0 | +88.2 | 1 |
| 1.5 ns, judged with four-cycle trials | 0.4774 | -1.8 | +0.1 | +6.9 | 1 |
| 2.5 ns | 0.4776 | -3.0 | -1.8 | -5.1 | 0 |
| 3.5 ns | 0.4772 | -1.8 | -1.4 | -6.3 | 0 |

The tank settles about 0.95 ns after the code lands, and VDET - VREP follows it within 0.1 ns. The
followers MF1 and MF2 then bring LP - LN to its settled value with a time constant of about 0.3 ns,
and the preamplifier's outputs follow LP - LN with their own lag and the StrongARM's kick from the
previous decision. At the judged strobe LP - LN still held 1.7 mV of the 21.7 mV step from code 11,
and GP - GN 12.6 mV of about 98 mV. The comparator therefore read the previous trial's side whenever
the new code lay within a few millivolts of the trip point, which at tt kept code 9. A step up lags
the same way. The confirmation of code 9 after code 8 read -12.7 mV on GP - GN at 1.5 ns, against
-8.2 mV a cycle later.

The fix is in the logic. Each trial is now judged by the third strobe after its code lands, 2.5 ns
later, and takes five cycles. The search at tt then reads code 7 at 0, code 11 at 1, code 9 at 0 and
code 10 at 1. The trial of code 9 still read +7.1 mV on GP - GN 1.5 ns after its code landed, but
-5.8 mV at its judged strobe against -6.1 to -6.7 mV on the strobes after it, and the confirmation of
code 9 after code 10 read -8.2 mV against -8.9 to -9.7 mV. What is carried over at the judged strobe
is therefore about 1 mV on GP - GN, or 0.3 mV at the input. A faster comparator input was not tried,
because LP - LN alone needs about four time constants (1.2 ns) after the tank has settled to come
within 2% of a step, and the cell has no margin left on its decision time or its supply. The logic's
testbench gives its comparator model a settling time of 2.2 ns after a code lands, and with four-cycle
trials it fails 14 of its 22 cases.

| Corner | Tail code | Decision at the code / the code below | Amplitude in the code's trial, V | In the code below's, V | Settled, V | Amplitude error, % |
|---|---|---|---|---|---|---|
| tt, four-cycle trials | 9 | 0 / 0 | 0.4764 | 0.4490 | 0.4760 | 4.81 |
| tt, five-cycle trials | 10 | 1 / 0 | 0.5031 | 0.4752 | 0.5026 | 0.51 |
| fast, four-cycle trials | 3 | 1 / 0 | 0.4795 | 0.4389 | 0.4801 | 3.98 |
| fast, five-cycle trials | 3 | 1 / 0 | 0.4793 | 0.4387 | 0.4799 | 4.02 |
| slow, four-cycle trials | 15, `short` | 0 / 0 | 0.4118 | 0.3918 | 0.4088 | 18.2 |
| slow, five-cycle trials | 15, `short` | 0 / 0 | 0.4094 | 0.3913 | 0.4084 | 18.3 |

These figures come from `signoff sim` on the extraction. At slow the band needs more current than code
15 gives, so 0 at code 15 is the right decision there. The amplitude in a trial is read over the 20
cycles that end 0.1 ns after the strobe that judged it. The search grows from 26 to 32 cycles, so
`osc` simulates 40.7 ns instead of 34.7 ns. `osc` at tt took 523 s of analysis against 459 s before,
at fast 500 s against 462 s, and at slow 527 s, on the shared machine (the runs before were plain
ngspice on copies of the decks with six more nodes saved). `cal_hi` and `cal_lo` grow by the same
6 ns, from 37.4 to 43.4 ns in all. `cal_lo` at tt then calibrated band code 31 to tail code 13, read 1
and 0, settled 0.01% from target and took 523 s for its search and 89 s for its restart
(`signoff sim`). `cal_hi` was not run again.

## Trip point on the extracted tank

On the extracted tank VDET equals VREP at 0.483 V at tt and 0.474 V at fast, under the 0.5 V target.
Between the settled trials of the codes on either side of the trip, VDET - VREP and the amplitude read
as follows (plain ngspice on copies of the `osc` decks, four-cycle trials, mean of the settled
strobes):

| Corner | Code | Tank amplitude, V | VDET - VREP, mV | Trip point by interpolation, V |
|---|---|---|---|---|
| tt | 8 / 9 | 0.4490 / 0.4767 | -14.4 / -2.6 | 0.483, 3.4% under target |
| fast | 2 / 3 | 0.4388 / 0.4792 | -16.5 / +2.4 | 0.474, 5.2% under target |

`det_mm` drives the detector from a sine of 0.25 V a side through 75 Ohm, centred on the supply that
VTGT is referred to, with NBIAS from a diode on the IREF current, and reads -1.3 to +1.6 mV at target
with no mismatch. `osc` with five-cycle trials prints `det_err_mv` at +10.5 mV at tt on a settled
swing of 0.5026 V and +4.2 mV at fast on 0.4799 V. To split the difference, the detector and
comparator alone were run at tt with VDD at the 1.19 V that the bond wire leaves in `osc`, each for
2.7 ns and read over the last 1 ns (plain ngspice on scratch decks with the tt models and the steps of
`det_mm`):

| Drive of TP and TN at 0.4767 V, common mode 1.1874 V | NBIAS | VDET - VREP, mV |
|---|---|---|
| TP and TN recorded in `osc` at tail code 9 | 348.7 mV, as in `osc` | -4.9 |
| sine from 0 Ohm | 348.7 mV | -3.4 |
| sine through 75 Ohm | 348.7 mV | -10.2 |
| sine through 75 Ohm | diode of `det_mm`, 338.1 mV | -21.1 |

The recorded run reads 2.3 mV under `osc` itself, which takes 1.25 ps steps at looser tolerances, so
the rows are compared with one another. Three effects add up. NBIAS in `osc` sits 10.6 mV above the
diode of `det_mm`, and the replica's drop, which follows the sink current, makes VDET - VREP read
10.9 mV higher for it. The tank drives the followers almost as stiffly as a 0 Ohm source, which reads
5 to 7 mV above the 75 Ohm source. The tank's common mode sits 12.6 mV under the supply that VTGT is
referred to, which lowers the reading by about as much. The trip error of 3.4% and 5.2% is larger than
the 2% that the amplitude budget leaves for the detector after the replica's correction, but the
amplitude rows still pass, and the decisions read 1 and 0 now that the comparator judges the settled
swing on both sides of the trip point. The detector was not changed. Centring the replica on the tank
needs `det_mm` to take its NBIAS and its source from the DAC and the tank first, or its mean moves by
the same 10 to 15 mV.

## Collector-emitter voltage during the search

The calibrating runs print `vce_search_v`, the largest collector-emitter voltage of any npn13G2 from
the search's EN to `done`, beside `vce_max_v` of the restart (or, in `osc`, from `done` to the end of
the run). At fast, band code 0 reaches 1.570 V during the search, against 1.386 V once restarted on
its code 0. The peak comes 0.83 ns after EN, in the start-up overshoot of the first trial, whose code
7 is far above what this band needs.
Band code 31 reaches 1.381 V and the 60 GHz band 1.444 V (`signoff sim`, 2026-12-21, extraction).
No row holds `vce_search_v` yet. Whether a peak of 1.57 V during a start-up is safe for the npn13G2
was not worked out here.

With the five-cycle trials and the DAC's faster start on a stored code, band code 0 at fast reaches
1.574 V during the search and 1.383 V once restarted on its code 0, band code 31 1.406 V and the
60 GHz band 1.468 V (`signoff sim`, 2026-12-21, extraction). The search's peak stays above 1.5 V.
It comes in the start-up of the first trial, whose code 7 is about 2.5 times the current that band
code 0 needs at fast, and lasts a few cycles once per search. The kit's npn13G2 model warns above
1.6 V (its `vce_max`), and the peak stays under that even with the sampling error: 1.25 ps steps
read a 60 GHz peak low by at most 1 - cos(pi x 60 GHz x 1.25 ps), 2.8% of the collector's swing about
its mean, about 17 mV here, so at most 1.59 V. At the collector's peak the device is off and its
base is held from VB through the pair's bias resistor, not left open. The kit on this machine gives
no lifetime rule for such excursions beyond the model's warning level, so the margin to 1.6 V is
the whole of the argument. Starting the first trial at a lower code would lower the peak but lengthen
the search for the bands at the bottom of the range.

## Slow EN inverter, planted

`tests/faults/dac_enable_inverter.patch` draws the NMOS of the DAC's EN inverter (NE1) 0.5 um wide
instead of 3 um. The layout script draws the DAC's devices from the schematic's netlist, so the
reduced extraction carries the narrow device. On the DAC that drove NBIAS whenever EN was high,
`cal_lo` at slow in a patched copy started in 5.75 ns against 1.52 ns (`signoff sim`, 2026-12-21,
extraction), and at 0.3 um the tank had not started when the restart ended.

On the present DAC ENB only drives the gate of ENF's inverter and a few small switches, and the same
slip delays the start by 0.9 ns. A patched copy's `cal_lo` at slow stored code 15 with `short` and
started in 2.94 ns against 2.02 ns, under the 3 ns of `startup_bottom`, with `amp_settle_bottom` at
3.5% (`signoff sim` on the patched copy, 2026-12-21, extraction). The row cannot catch it, so it
stays in `tests/faults/` as a recorded miss and runs in no sign-off.

`tests/faults/dac_enf_driver.patch` draws the PMOS of the ENF driver (PE2) 0.5 um wide instead of
8 um. ENF then rises slowly into the switch of the twelve fixed units, which closes late. A patched
copy's `cal_lo` at slow started in 4.37 ns, with `amp_settle_bottom` at 10.9% (`signoff sim` on the
patched copy, 2026-12-21, extraction), so `startup_bottom` catches it, and the `[[fault]]` entry
runs that row alone: one `cal_lo` run at slow, 335 s of search and about 90 s of restart analysis,
after a `make all` of about 25 s.

## Amplitude across the hand-over

`osc` prints the tank amplitude over the 20 cycles before the strobe that judged the found code's
confirmation (`amp_found_v`) and the code below's (`amp_below_v`), the settled amplitude after `done`
(`amp_v`), and `handover_steps`, the difference between the settled and the found code's amplitude in
units of the step between the two trials. The DAC is to drive NBIAS and steer its bits only while the
logic's `search` output is high, and a row can then hold `handover_steps` under 1. At band code 21
it reads 0.090 at tt, 0.549 at slow and 0.013 at fast (`signoff sim`, 2026-12-21, extraction, with the
present DAC). At slow the amplitude rises by only 1.6 mV from code 13 to code 14, so a shift of 0.9 mV
reads as half a step. Why the top codes gain so little there was not looked into.

## Run time of the oscillator benches

The settled restart and the later windows lengthen the calibrating runs. `osc` simulates 34.7 ns
against 32.5 ns, and `cal_hi` and `cal_lo` a search of 30.4 ns and a restart of 7 ns against 35.7 ns,
so the nine runs simulate 328.5 ns against 311.7 ns, 5.4% more. The figures below are the analysis
times that ngspice printed in `signoff sim` on the shared machine, 2026-12-21, with other projects'
runs beside them, so one deck's time moved by up to 25% from run to run (the same `cal_lo` search
at slow took 386, 433 and 480 s, and the `cal_hi` search at tt 509 and 409 s).

| Bench | Before, s | After, s | Note |
|---|---|---|---|
| `tune_lo`, fast, -20 C | 78.9 | 78.0 | side by side with a calibrating run each time |
| `tune_hi`, `tune_lo`, 12 runs | | 45 to 83 | |
| `osc`, tt | 483.9 | 504.5 | the two runs side by side |
| `osc`, slow / fast | | 535.7 / 443.3 | |
| `cal_lo`, slow | 461.5 | 480 + 104 | search + restart; before on a quieter machine |
| `cal_lo`, tt / fast | | 402 + 65 / 349 + 75 | |
| `cal_hi`, tt / slow / fast | | 409 + 61 / 496 + 91 / 562 + 79 | |

A search at 1.5 ps instead of 1.25 ps stored the same code with the same decisions on `cal_hi` at fast
and slow and on `cal_lo` at fast, and read `vce_search_v` within 0.25%, but took 474, 510 and 360 s
against 562, 496 and 349 s, within the scatter of the machine's load. A likely reason, estimated from
the tank's third derivative and not checked, is that ngspice's truncation-error control already holds
the step near 1.2 ps over much of a cycle. The search keeps 1.25 ps.

## Wiring inductance as coplanar strips

The layout script took the loop inductance of the spines and feeds from the round-wire formula
(mu0/pi) acosh(d/w), with the 13 um strip width as the wire's diameter, which gave 0.398 pH/um and
10.4 pH in series with the bank. Two coplanar strips of width w with a gap s have a capacitance per
length of eps0 K(k')/K(k) in air, with k = s/(s + 2w), and so a loop inductance of
mu0 K(k)/K(k'), which falls as the gap closes (Gupta, Garg, Bahl and Bhartia, Microstrip Lines and
Slotlines, chapter Coplanar Lines: Coplanar Waveguide and Coplanar Strips). The inverse ratio, which
rises as the gap closes, gives 2.3 pH/um here and is wrong. For the drawn 13 um strips with a 7 um
gap the script now computes 0.675 pH/um, with the elliptic integrals from the arithmetic-geometric
mean, and 17.7 pH in series with the bank. The same figure follows within about 2% from the
geometric mean distances of two 13 by 3 um bars, and `tests/wiring/run.tcl` checks both.

The wiring had no loss either. The script now reads TopMetal2's thickness (3.0 um) and sheet
resistance (0.011 Ohm/sq) from the kit's metal stack (`libs.tech/parasitics/itf/sg13g2_typ.itf`),
which give a skin depth of 0.373 um and 0.0884 Ohm/sq at 60 GHz. It counts one skin depth across the
strip's width. Current on both faces would halve the loss and crowding at the inner edges raises it,
so the figure is an estimate of the right size. Each branch's feed plus a third of its spine, in
parallel, gives 0.178 Ohm a side, and the wiring's own Q is 18.7 at 60 GHz, against the coil's 15.
The generated include places the inductance and the resistance in series on each side.

## Coil re-centred on the lossy wiring

With the corrected wiring and the 26.3 pH coil, band code 0 at slow, 85 C falls from 63.77 GHz to
about 58.6 GHz in `tune_hi` (design review, R25). The coil is now 18.9 pH, chosen so that the step-corrected
frequency of `tune_hi` at slow, 85 C keeps the 1% margin over 63 GHz. The correction is
f = f_0.5 + 0.8 (f_0.5 - f_0.75) from two runs of the same deck at 0.75 and 0.5 ps. A first pass at
19.0 pH read 63.665 GHz on the core before the EN gating was drawn and 63.608 GHz after it, so the
drawn gating costs about 0.09% at the top.

| Corner, temperature | Band code 0, 0.75 / 0.5 ps, GHz | Band code 0, corrected, GHz | Band code 31, 0.75 / 0.5 ps, GHz | Band code 31, corrected, GHz |
|---|---|---|---|---|
| tt, -20 C | 66.724 / 66.983 | 67.189 | 56.729 / 56.887 | 57.013 |
| tt, 85 C | 66.237 / 66.490 | 66.692 | 56.385 / 56.541 | 56.665 |
| slow, -20 C | 64.417 / 64.642 | 64.821 | 54.481 / 54.622 | 54.735 |
| slow, 85 C | 63.294 / 63.517 | 63.696 | 54.020 / 54.158 | 54.269 |
| fast, -20 C | 69.227 / 69.513 | 69.742 | 59.152 / 59.331 | 59.475 |
| fast, 85 C | 68.832 / 69.112 | 69.335 | 58.898 / 59.074 | 59.214 |

The 0.75 ps figures are `tune_hi` and `tune_lo` from `signoff sim` on the extraction of the present
core, and the 0.5 ps figures plain ngspice on copies of the same decks with the step changed
(2026-12-21). The corrected top keeps 1.1% over 63 GHz at slow, 85 C. The bottom misses 58 GHz by
1.48 GHz at fast, -20 C, where the span of the bank at a fixed Rp is the limit (note "Span of the
bank at a fixed Rp"). The correction's residual is about 0.01% (design review, R15).

The smaller coil costs the tank's Rp at its fixed Q, and the wiring's loss costs more. At tail code
0, slow, 85 C the tank swings only 0.13 to 0.15 V at the tuning window, 2.4 ns after EN, against
0.33 V with the old wiring and coil, and it is still growing there (0.132 V at 0.75 ps and 0.145 V
at 0.5 ps). Start-up there depends on how large a seed the tank noise leaves. One layout change left
a seed seven times smaller at 1.5 to 2 ns and the tank at 0.03 V in the window (note "Rails of the
bank's bias").

## Bank and varactor bias with EN low

Each bank unit holds its off-state inner nodes at VDD/2 through a 130 kOhm divider and 33 kOhm to
each node, and the varactor holds its gates the same way. The 31 units draw 4.6 uA each, so the
dividers alone took 150 uA with EN low. A first trial switched the top of each unit's divider with EN.
A single unit then needed 9.9 ns for its inner node to reach 95% of its level at slow, -20 C (plain
ngspice, unit on a stiff tank), because the inner nodes and MIDs of a unit carry about 35 fF behind
65 kOhm. An inner node at 0.19 V instead of 0.57 V lowers band code 0 by about 0.9% (`.ac` on the
schematic core with the dividers fed from a separate source, 0.2% per 100 mV). Lower resistances
cannot help, because 33 kOhm on each inner node already costs about 3% of Rp at band code 0 by
hand estimate.

The dividers therefore stay charged. Their ends are two rails, BH and BL, driven by a PMOS to VDD and
an NMOS to VSS while EN is high. With EN low both switches open, and a keeper of two 130 kOhm
resistors holds BL at VDD/2. BH follows through the dividers themselves, so every MID sits at VDD/2
with no current, and when EN rises the two rails move in opposite directions by the same amount and
no MID moves. The keeper draws 4.6 uA. The varactor's divider hangs on the same rails.

### Rails of the bank's bias

In the first drawn version the PMOS switch was driven by an inverter of EN and the NMOS switch by EN
itself, and the EN pin also fed the five band gates. BL fell about 0.5 ns before BH rose at slow,
85 C, which pulled every MID 20 mV low for several ns, and the EN edge at the core was about 70 ps
later than before the gating. `tune_hi` at slow, 85 C then swung only 0.03 V in its window. The bank
now buffers EN (ENB, then ENI), the PMOS switches on ENB and the NMOS on ENI an inverter later, and
the band gates take ENI, so the EN pin sees one 4 um inverter. `tune_hi` at slow, 85 C then swung
0.138 V in its window with the 19.0 pH coil, as the core did before the gating (0.146 V).

## Comparator with EN low

The comparator had no EN pin and drew 7 to 15 uA in its reference, twice that in each follower load
and 90 to 140 uA in its preamplifier's tail. Each trial below is the schematic cell at slow, -20 C
with EN rising at 0.5 ns and +-5 mV inputs, and at fast, 85 C with EN low for the idle current.

| Version | Idle current | After EN, slow, -20 C |
|---|---|---|
| RB0 opened and PB pulled to VDD | 0.1 nA at slow, -20 C | NB 110 mV low 3 ns after EN, since MB3 alone charges the gates of MN0 and MN1 |
| followers' loads and the preamplifier's tail opened, reference left on | 22.6 uA at slow, -20 C, 34 uA at fast, 85 C | LP rises 0.54 V in about 3.5 ns on MB1 alone, and GP - GN takes the wrong sign until then |
| every bias node resting where its own device pulls hardest, sources of MB0 to MB3 shared | 15 uA at fast, 85 C | GP - GN follows the input from about 1 ns after EN |
| as above, MB0 on its own switch (present) | 0.2 uA at fast, 85 C | GP - GN follows the input from about 1 ns after EN, and NB sits 10 mV above its level at the first trial's strobe, 3.5 ns after EN |

In the present cell, EN low opens the sources of MB0 (VF) and of MB1 to MB3 (VG), the diode MN0 and
the tail MN1 in their sources, and the followers' drains. PB then rests at VSS through RB0, and NB,
LP and LN rest at VDD through small PMOS devices. When EN rises, MB0 pulls PB up hard, and MN0 and
the followers pull NB, LP and LN down hard, so each node approaches its level from its strong side.
With one switch for all four PMOS sources, LP and LN at VDD fed MB0 and RB0 backwards through MB1 and
MB2, which cost 14 uA at fast, 85 C, so MB0 has its own switch at a fifth of the width.

### Comparator figures after the gating

`cmp_alt` reads the longest decision at slow, -20 C as 399.13 ps against 398.5 ps before, and no
wrong decision at any corner or temperature end. `cmp_mm` reads the offset's mean plus 3 sigma at
fast as 9.97 mV against 9.79 mV (sigma 3.15 against 3.07 mV), still within 10 mV (`signoff sim`,
2026-12-21). `det_mm` at tt reads the trip point of detector and comparator at -8.0 / 14.99 mV
(mean minus and plus 3 sigma, against -8.2 / 15.01 mV before) and VDET minus VREP at 10.75 mV as
before. The new devices sit outside the signal path apart from the small PMOS on LP and LN, and
the source switches of MN0 and MN1 drop alike, but the margins at slow and fast are now under 1 ps
and 0.04 mV.

## Buffer with EN low

The buffer's base dividers ran from VDD to VSS whatever EN, about 23 uA each. An NMOS in EN now opens
both bottoms, and the bases rest at VDD with EN low. R3 is a tenth of R4, so the switch's drop moves
the bases by under 1 mV, and they settle within about 0.5 ns of EN.

## Reduced against full extraction

The benches simulate the reduced extraction, in which `layout/reduce_extraction.tcl` merges the MOS
fingers and moves each coupling capacitance under 0.1 fF to ground at both of its nets (5,248 of them
in the present core). `layout/compare_extraction.tcl` solves the tank of both netlists as `core_ac`
does, at tt, at band code 0 with VTUNE at 0 V and band code 31 with VTUNE at VDD, and finds each
resonance where the differential reactance crosses zero on a sweep of 1% either side, and Rp as the
real part there. `make test` fails when the resonances differ by more than 0.1% or Rp by more than
1%. On the present core the reduced netlist reads 0.028% high at band code 0 and Rp 0.26% low at
band code 31.

| Band code | Full, GHz | Reduced, GHz | Full Rp, Ohm | Reduced Rp, Ohm |
|---|---|---|---|---|
| 0 | 67.9122 | 67.9313 | 188.27 | 188.43 |
| 31 | 57.6117 | 57.6126 | 114.63 | 114.34 |

These figures are from the present core and the 18.9 pH coil (plain run of the script, 55 CPU
seconds). Because EN now also enables the bank, both this comparison and `core_ac` run with EN high
and the pair held off by VB at 0 V, where the tank was measured before with EN low and VB at 1.09 V.

## Settling after EN

A copy of the `tune_hi` deck at slow, -20 C, with band code 14, tail code 7 and VTUNE at 0.57 V, was
run to 4 ns with the bias nodes probed (plain ngspice on the extraction, 2026-12-21). EN rises at the
pin source at 50 to 70 ps, and reaches the core through 1 kOhm. The table gives each node at the
times named and its mean over 3.6 to 4 ns. The inner node of a unit and the varactor's gate carry
the tank's swing once it starts, so their mean is given and their MID shows the bias.

| Node | 0.05 ns | 0.5 ns | 1 ns | 1.5 ns | 2 ns | 3 ns | 3.6 to 4 ns |
|---|---|---|---|---|---|---|---|
| SEL1 (bit on), V | 0.000 | 0.000 | 0.318 | 1.111 | 1.110 | 1.108 | 1.108 |
| SEL0 (bit off), V | 0.000 | 0.000 | 0.069 | 0.000 | 0.000 | 0.000 | 0.000 |
| BH, V | 0.570 | 0.611 | 1.129 | 1.119 | 1.114 | 1.112 | 1.112 |
| BL, V | 0.570 | 0.570 | 0.029 | 0.016 | 0.013 | 0.013 | 0.013 |
| MID of an off unit, V | 0.5697 | 0.5727 | 0.5853 | 0.5753 | 0.5706 | 0.5698 | 0.5679 |
| inner node of the off unit, mean, V | | | | | | | 0.5694 |
| varactor gate, mean, V | | | | | | | 0.5647 |
| comparator PB, V | 0.000 | -0.111 | -0.324 | 0.108 | 0.191 | 0.232 | 0.242 |
| comparator NB, V | 1.139 | 0.644 | 0.503 | 0.529 | 0.528 | 0.509 | 0.500 |
| buffer base, V | 1.139 | 1.026 | 1.021 | 1.019 | 1.014 | | 1.015 |

The SEL lines are up 1.5 ns into the run and the rails within 1 ns. The off unit's MID moves 15 mV
while BH leads BL and is back within 3 mV of its level by 2 ns. With EN high the rails sit 28 mV
under VDD and 13 mV over VSS, so every MID settles about 2 mV lower than the keeper's VDD/2 (the
varactor's about 5 mV lower, over its slower 10 ns), which moves band code 0 by under 0.01%. The
comparator's PB is kicked to -0.32 V as NB and LP fall, and is still 10 mV low 3 ns into the run,
NB 9 mV high. Both errors are common to the two sides, and the first trial is strobed 3.5 ns after
EN. The tank reaches 0.30 V in 1.5 to 2 ns and settles at 0.33 V.

## Supply current with EN low

`idle` holds EN low, CLK low and every band and tail bit high, and reads the current into KOKUM's
VDD pin from a 6 ns transient, over its last 2 ns, since a failed operating point would turn into a
transient one without a word. The reading moves by under 1 uA over that window. On the extraction it
reads 510 to 554 uA (`signoff sim`, every corner and both temperature ends, 2026-12-21), against the
50 uA of the row. Splitting the pin current by block in a copy of the schematic deck at fast, 85 C
gave 545 uA in the DAC and 10 uA in the rest: 9.0 uA in the bank (about 5 uA of it in the keeper),
0.4 uA into the tank nodes through the coil, 0.2 uA each in the comparator and the buffer and
0.06 uA in the detector. Gating the DAC's feeds belongs with the DAC's own rework, so the row stays
open until then.

With the DAC's reference and feeds gated (see "Tail power after calibration") `idle` reads 3.3 to
10.8 uA, the most at fast, 85 C (`signoff sim` on the extraction, every corner and both temperature
ends, 2026-12-21). At tt, 85 C the operating point of that run failed with KLU: the matrix went
singular in every gmin and source step, and the temperature limiting function of the npn13G2 model
received NaN. The same deck with Sparse found the point (6.04 uA), so `idle` keeps Sparse, as
`dac_settle` does.

## Amplitude map with the gated bank

The amplitude map read Rp from `.ac` at its operating point with EN low, which with the gated bank
leaves every unit off, so the first runs of the map read the band-0 tank at every band (204 Ohm at
band code 15, tt). The bench now sets EN high for the operating point with VB's generator unfed, so
the pair stays off while the detector and buffer load the tank, and returns both before the
transient. The transient's own operating point still starts with EN low, and at fast, 85 C it failed
twice ("Dynamic gmin stepping failed") and the run printed nothing. With the lossy tank the four
codes no longer bracket every band's needed current, so IREF is scaled by band. The figures and the
unit current that follows from them are in the document on the tank amplitude against tail current.

## Calibration on the lossy tank

With the coplanar wiring's loss and the 18.9 pH coil, `cal_lo` at slow, -20 C calibrates band code
31 to tail code 15 with `short` and swings 0.312 V, 37.6% under target, where it read 23.7% under
before. It started in 2.25 ns and drove the LO load to 349 mV. `cal_hi` at slow calibrates band code
0 to tail code 6 and reads 13.8% under target, with a start-up of 1.81 ns (`signoff sim` on the
extraction, 2026-12-21, 564 s and 425 s of analysis). The needed current there is 6.78 mA against
about 5.3 mA at code 15, so a larger unit moves this end in, and the map's spread sets what it costs
at the other end (tank amplitude against tail current, Unit current). Neither run was repeated at
tt or fast.

## Tail power after calibration

The DAC steered every unselected bit to DUM and ran its 4 mA NBIAS driver with a 400 uA feed
whenever EN was high, so its own supply carried 8.56 mA at tail code 0 and 5.26 mA at code 15 at tt,
27 C, against tail currents of 2.60 and 5.59 mA (DC, on a scratch copy of `dac_settle`). The DAC now
steers and drives only while SEARCH is high and for a few nanoseconds after EN rises or SEARCH falls.
After that a slice of the driver holds NBIAS at the same density. The notes "Tail current judged
before NBIAS settled", "Driver feed slow after EN" and "Driver feed off by corner" above describe the
driver as it was before this change.

### Design

`kokum_cal` raises `search` with the first trial code and drops it with the stored code, so SEARCH
and EN rise together when a search starts from idle. The DAC's parts follow these signals.

| Part | Devices | On while |
|---|---|---|
| Steering to DUM, QD and its bleed | GD switches, SB, MB | EN and SEARCH (STEER) |
| Search driver at 4.5 mA, 32 times the slice | MN1, MP1, MP2, MD, SN, SG | DRIVE: EN and SEARCH, and 4.7 to 9.9 ns after EN rises or SEARCH falls |
| Holding slice at 140 uA with a 28 uA feed | MNH, MPH1, MPH2, MDH, SNH | EN |
| PMOS gate keeper at 14 uA | MNK, MPK, SKG, SKH | always, parks PG while FEED is low and PGH while EN is low |
| Reference diode and RF | MREF, RF | always, from the IREF pin |

The hold timer discharges TIMER through RT (about 11 kOhm) into MCT while HOLD (EN and not SEARCH)
is high, and DRIVE stays high until TIMER crosses the first inverter. JOIN connects MD to NBIAS
(SG at its gate, SN at its drain) as FEED starts its supply, and releases it two inverters (LAG1
and LAG2) before FEED stops, so MD never sinks from NBIAS unfed when it lets go. With JOIN low,
MD's gate node G is isolated, so the fall of MD's drain moves G and not NBIAS. SC, half of SG and SN
with both ends on NBIAS, takes back their channel charge. SK brings G back to NBIAS while EN is low.

The slice is one finger of MP1 and MP2 and one thirty-second of MD, fed from its own PMOS diode. It
therefore holds NBIAS at the density that the search driver set, and the levels of the two do not
depend on how well the PMOS mirror copies the reference. The slice's NMOS feed MNH takes its gate
from NF, the reference filtered through RN and MCF (about 0.5 us), because MN1 kicks the reference
by tens of millivolts each time FEED switches. MRC, the diode that biased the old cascode, is gone,
so the IREF pin sits at the reference diode's 0.27 to 0.42 V.

While FEED is low, SKG parks PG on PK, the keeper's own PMOS diode, and while EN is low SKH parks
PGH there too. MPK is one finger of MP1, fed at half the slice's density from NF, so PK sits about
0.1 V above the running PG (0.48 against 0.38 V at slow, -20 C). When FEED rises, MN1 has only that
step to pull, and the feed reaches MD within about 0.2 ns instead of after PG has slewed down from
VDD for 0.8 ns. The PMOS mirrors stay on while parked, but SP, SP1, SPH and SPH1 are open, so they
carry no current.

DRIVE stays high for 4.7 ns at fast, 85 C and 9.6 to 9.9 ns at slow, -20 C after SEARCH falls or EN
rises on a stored code (a copy of `dac_settle` with DRIVE probed). If you change RT or MCT, check
the hold at fast, 85 C, where it is shortest: the current on a stored code is there within 0.6% of
its held level 3.5 ns after EN.

### Feed started with EN

With the old feed gated by EN through a switch in its drain, the first strobe of `dac_settle` read
81% high at tt, 27 C, and the current settled only after about 15 ns. When MN1C's drain rose from
VSS, its channel lifted its gate, which sat on the IREF pin's 50 uA diode, from 0.73 to 0.94 V, and
MRC lifted NREF by 85 mV. MN1 then fed several times its current, PG fell to 0.26 V and NBIAS rose by
44 mV. A cascode gate on a decoupled copy of IREF cut the kick, but the charge that reached the
decoupling capacitor leaked back into IREF and held the strobes 2 to 4% high for hundreds of
nanoseconds. The cascode
was dropped (its only purpose was to match MN1 to the reference, see "Driver level against the
reference"), and MN1 takes its gate straight from the reference diode.

### Driver level against the reference

With the driver released after a search, NBIAS returns to the reference's level, so the driver must
hold exactly that level while it runs. It did not: the search driver sat from 7.4 mV below the reference at
slow, -20 C to 3.0 mV above it at fast, 85 C, and the current at code 15 rose by 4.2 tail steps
after the hand-over at slow, -20 C. At slow, -20 C PG sits at 0.38 V (MP1 needs 0.76 V at 1.14 V),
which leaves MN1's cascode no headroom, and the PMOS mirror at L = 0.2 um adds its own drain-voltage
error. The holding slice removes the need for that match, since the slice and the driver share the
same structure and finger sizes. Between the searching and held operating points the current now
moves by 0.02 to 0.12 tail steps (`signoff sim`, every corner, both temperature ends).

A slice that shared PG with the driver was tried first. When the driver's feed switched off, PG rose
by 110 mV for a few nanoseconds and the slice let NBIAS fall by 8.7 mV, so the slice now has its
own PMOS diode. On the unfiltered reference the slice followed MN1's kick at the same moment, and
with a 1.7 pF filter it kept 2.5 mV of its own start-up kick, which is why MCF is 5 pF and MNH
carries only 28 uA.

### Release of MD

With SP and SN gated by DRIVE and MD's gate on NBIAS, NBIAS fell by 17 mV when the driver let go and
the current stayed 24% low, because MD's drain fell from NBIAS to VSS through MD's own gate-drain
capacitance, and the reference restores NBIAS through RF over microseconds. SG now isolates MD's
gate first. SG alone injected 1.2 mV as it opened, and SC at half its and SN's width brings the
release to within 0.1 mV.

At 20 um, SG and the 7 pF gate of MD made a second pole near the driver's own, and NBIAS rang for
about 5 ns after EN at slow, -20 C: the first strobe read 14% low. At 80 um its resistance into the
gate is about 30 Ohm (an estimate from its on-resistance). When MD was connected before its feed
arrived, it pulled NBIAS down by up to 56 mV at slow, -20 C, which is why JOIN once waited two
inverters for FEED. With PG parked on the keeper the feed now arrives within about 0.2 ns, and JOIN
rises with FEED (see "Restart on a stored code").

### Reference kick of MN1

MN1's drain rises from VSS each time FEED starts and couples about 40 fC into the reference diode's
node (47 mV on its 0.9 pF), so the feed and the driver ran high until the reference recovered, 2 to 3 ns later. The
first strobe read 4% high at tt, 27 C. MK, an NMOS with its channel on the reference and its gate
on FEEDB, takes out about the same charge when FEEDB falls and gives it back when FEEDB rises.
The kick and its compensation do not scale alike over corners. At 8 um, before the keeper, the
first strobe read 2.1% high at slow, -20 C and 1.6% high at tt, 85 C. With PG parked on the keeper
the 8 um MK left IREF 2 mV high 2 ns after FEED at slow, 85 C, so MK is now 12 um, and IREF is back
within 0.5 mV of its level 1.5 ns after FEED there.

### Restart on a stored code

On the extracted core the restart of `cal_lo` at slow, -20 C (band code 31, tail code 15) read
`amp_settle_bottom` at 15.1% and a start-up of 4.9 ns (`signoff sim`). NBIAS rose 35 mV above its level before the
driver joined, fell 40 mV under it after, and recovered over 3 to 4 ns while DRIVE was still high,
so the tank collapsed and grew again. Plain ngspice on the restart deck, with the DAC's nodes
probed, showed three causes.

SN, at 10 um with its source on NBIAS, passed only about 0.3 mA up into NBIAS. Once the feed had
arrived, MD's drain stood 0.2 V above NBIAS and NBIAS was recharged at about 16 mV/ns. SN is now
80 um like SG, and SC 80 um, half of the two. PG slewed down from VDD for about 0.8 ns after FEED,
so MD ran joined and unfed and pulled NBIAS down. The keeper now parks PG near its running level.
DRIVE followed EN's midpoint by 0.85 ns, because a 4 um NAND pull-down drove DRIVEB's wiring. Its
pull-down is now 12 um and the DRIVE inverter twice as wide, and DRIVE follows within 0.6 ns.

| Restart at slow, -20 C, extracted core | Before | After |
|---|---|---|
| `amp_settle_pct`, % | 15.1 | 0.62 |
| `startup_ns`, ns | 4.9 | 2.02 |
| `amp_v`, V | 0.347 | 0.343 |
| NBIAS peak before MD joins, against its level, mV | +35 | +21 |
| NBIAS dip after MD joins, against its level, mV | -40 | -44 |
| NBIAS last more than 1 mV off its level, ns after EN's midpoint | 5.5 to 6.5 | 3.2 |

The figures of the first three rows come from `signoff sim` (`cal_lo --corner slow`, 7 ns restart),
and the NBIAS rows from plain ngspice on the deck that run wrote, against NBIAS averaged over the
last 0.5 ns of the 7 ns run. DRIVE is still high then, so the hand-over that follows (under 0.3 tail
steps in `dac_settle`) is not in that level, and the times are read at the simulator's steps of at
most 1.25 ps. The rows take 1 mV of NBIAS as about 1% of the tail current, a slope that was not
measured here.

The same restart deck, with band code 31 and tail code 15 kept at every corner instead of each
corner's calibrated code, gives the NBIAS figures below (plain ngspice on the extracted core). The
tank figures are those the restart windows print for that deck.

| Corner | NBIAS level, V | Peak before MD joins, mV | Dip after, mV | Last more than 1 mV off, ns after EN's midpoint | `amp_settle_pct`, % | `startup_ns`, ns |
|---|---|---|---|---|---|---|
| slow, -20 C | 0.4120 | +21 | -44 | 3.2 | 0.62 | 2.02 |
| slow, 85 C | 0.3607 | +25 | -28 | 3.6 | 2.60 | 1.96 |
| tt, -20 C | 0.3707 | +18 | -27 | 3.0 | 0.66 | 1.00 |
| tt, 85 C | 0.3202 | +19 | -18 | 3.0 | 0.80 | 0.96 |
| fast, -20 C | 0.3308 | +14 | -18 | 2.4 | 0.24 | 0.65 |
| fast, 85 C | 0.2815 | +12 | -14 | 2.4 | 0.17 | 0.63 |

Before these changes the same deck read a peak of +40 mV, NBIAS last 1 mV off 4.6 ns after EN's
midpoint, `amp_settle_pct` 4.40% and a start-up of 3.85 ns at slow, 85 C, and +37 mV, 3.1 ns, 0.15%
and 2.44 ns at tt, 85 C.

The target of 1% by 1.5 ns after EN's midpoint is not met at any corner. The dip that remains is
the charge of MD's drain, which MD holds at VSS while the driver is off, shared into the gates on
NBIAS as SN closes. By the size of the dip that drain carries about 3 pF against roughly 18 pF on NBIAS. A JOIN
delayed 0.7 ns behind FEED was tried before the keeper and moved the dip later but not smaller,
which fits this cause. The rise before the driver joins now lasts about 0.8 ns, and its source was
not traced.

## Start-up timed to a tank that collapses

With the restart from an operating point with EN low, the first peak at 90% of the settled swing
came early in a start-up that overshoots and then collapses. `cal_hi` at slow, -20 C (band code 0,
tail code 8) swung 0.98 V 1.5 ns into the restart, 0.23 V at 2.5 ns and 0.53 V at 6.5 ns, still
rising, and the windows 2 ns apart differed by 13.6%. `cal_lo` at slow (band code 31, tail code 15,
`short`) swung 0.68 V, then 0.08 V at 3 ns, and 0.347 V at the end of its 7 ns run. The first
crossing of 90% read start-ups of 1.27 ns for `cal_lo`, a pass of a tank that had not started.
Start-up is now timed to the first half-cycle peak at 90% of the settled swing from which every
later half-cycle peak up to the end of the late window stays at that level or above, and the tank
window's test `collapse_known` holds a waveform that the first-crossing rule times 2.7 ns early. The
same runs then read 4.75 ns (`cal_hi`) and 4.91 ns (`cal_lo`) at slow, against 3 ns. At tt and fast
the overshoot is smaller and the tank settles by 3.5 ns (start-ups of 1.9 to 2.5 ns, windows within
0.4 to 0.6%). All figures are from `signoff sim` on the extraction, 2026-12-21.

A copy of the `cal_lo` restart deck at slow, run to 12 ns with the DAC's nodes saved (plain
ngspice), shows the cause in the DAC. EN reaches the pin's midpoint about 0.5 ns into the run, and
before the search driver joins, NBIAS is kicked 25 mV above its settled 0.412 V, so the tail runs
high and the tank overshoots. When the driver joins at 2 ns, NBIAS falls to 0.373 V and recovers
over 3 to 4 ns while DRIVE is still high, and the tank collapses with it. The amplitude peaks at
0.352 V at 7 ns and settles at 0.341 V by 11 ns. A trial with JOIN gated by LAG2 again moved the
dip later, but not smaller (0.454 V before the join, 0.393 V after), so the dip is the driver's own
level settling after its feed starts. The trial is not in the design, and the changes to the DAC
that followed are given under "Restart on a stored code".

## Restart that never starts

The planted slow EN inverter (`tests/faults/dac_enable_inverter.patch`) on the earlier DAC gave a restart at slow that
did not oscillate within its run, and the tank window refused it as "no oscillation", so
`startup_bottom` gave no value and the fault run could not show the row going from pass to fail.
After an EN, a tank that swings under 50 mV in its window now reads its start-up as the run's length
after EN, a lower bound, with its amplitude and amplitude error, and no frequency or settling. With
no EN (the tuning benches) the window still refuses it. The tank window's test `dead_after_enable`
holds this case.

## Transient operating point at fast, 85 C

The clean-clone run before the SEARCH pin failed `cal_lo` at fast with "Transient op failed,
timestep too small", so three rows gave no value. The same bench on the present design found both of
its operating points at fast with dynamic gmin stepping (`signoff sim`, 2026-12-21), and the cause in
the earlier design was not traced.

## Phase-noise bench on the gated bank

`pn` read the tank's Q and Rp from `.ac` with EN low, which with the gated bank leaves every unit
off, so at fast it read the band-0 tank at 70.35 GHz (Rp 224 Ohm, Q 13.8) and -90.8 dBc/Hz for the
60 GHz band. The bench now holds EN high with VB's generator unfed for the `.ac`, as the amplitude
map does, and runs the band, VTUNE and tail code of `osc` at tt (band code 21, 0.88 V, tail code
10). With tail code 3 the operating point of the running core at fast failed in every gmin and
source step, and at code 10 it converged. The tank reads 61.0, 59.1 and 63.1 GHz with Q 9.1, 8.0
and 10.4 at tt, slow and fast, and the estimate -91.9, -93.0 and -91.0 dBc/Hz (`signoff sim`,
2026-12-21, extraction). Tail code 10 overstates the pair's noise at fast, where the band calibrates
to code 3, and understates it at slow, where it calibrates to 15. The `.ac` grid of 50 MHz reads the
centre frequency to within 25 MHz.

## Band code 0 at tail code 0 on the gated DAC

With the DAC that drives NBIAS hard only while SEARCH is high, `tune_hi` at tail code 0 swung 0.064 V
at slow, -20 C and did not start at slow, 85 C (2.9 mV in its window), so `tune_top` gave no value
there (`signoff sim`, 2026-12-21, extraction). The same happened at the slow_hot crossing. Band code 0
needs about 3.5 mA at slow, -20 C and 4.4 mA at slow, 85 C (tank amplitude against tail current), far
above code 0's 2.3 to 2.4 mA, and the calibration never runs it there. `tune_hi` now runs tail code 8,
the code that `cal_hi` stored for band code 0 at slow, -20 C with four-cycle trials (7 with the
five-cycle trials of the clean-clone run). More current raises the frequency:
`tune_lo` at fast, 85 C read 59.123 GHz at tail code 6 and 59.201 GHz at code 15, and band code 0 at
slow, -20 C read 64.857 GHz at code 0 and 64.938 GHz at code 8. At slow, 85 C, where the top row is
closest, band code 0 calibrates above code 8, so the row reads low there, and it reads high by up to
about 0.1% at slow, -20 C, tt and fast, where the band calibrates to codes 7, 2 and 0 and the margin
is 3 to 10%. The row
now reads 64.36 GHz at slow, 85 C.

A first run at tail code 8 lost its operating point at slow, -20 C on KLU: the matrix went singular
at a resistor's internal node, the npn13G2 thermal node received NaN, and every gmin and source step
failed. The same deck on Sparse found it, so the tuning benches keep Sparse. Their runs took 72 to
148 s of analysis on a loaded machine, against 41 to 53 s on KLU. At the mos_fast_passives_slow
crossing one `tune_lo` run on Sparse had not finished after 9 CPU minutes and was stopped, while the
sign-off corners all finished.

## Decks left behind by the SEARCH pin and the tank window

Three decks missed changes made elsewhere. The extraction comparison wrote its own instance of the
core without SEARCH, and ngspice stopped on too few ports. It now ties SEARCH to VSS, and its test
cores carry the port. The crossings configuration ran `tune_hi`, `tune_lo` and `dac_settle` without
the tank window and the DAC's figure script, so those benches printed no `f_ghz` or `settle_err_pct`
there. They now take the same post steps as in sign-off. Restart, tuning, phase-noise and idle decks
were first given a SEARCH source of their own, which clashed with the one in the tail pins' include,
so they take SEARCH from that include alone.

## CMP timed as the latch's split

`cmp_alt` times each decision from CLK's midpoint at the pin to the StrongARM's outputs half VDD
apart, which is what the row `comparator_decision_time` asks. CMP follows that split through the SR
latch and two inverters, so it changes later. The results table, the crossings and these notes had
named the split as the comparator's decision time without saying where it is taken, and gave the
capture of CMP on the rising edge after a strobe about 0.6 ns of setup, which holds only if CMP
follows its strobe within 0.4 ns. No bench timed CMP itself.

Fix: the rows say that they time the latch's split, and the setup figure is withdrawn. What stands from
the project's own runs is `cmp_alt`'s read of CMP, loaded by 3 fF, within 10% of the right rail 50 ps
before the capturing edge at every corner, with no wrong decision. The logic's testbench gave CMP 0.4
ns after its strobe; it now gives 0.95 ns, the latest that this read supports, and passes its 22 cases
(at 1.05 ns it fails). CMP's delay into the routed capture flop is left to the flow's timing, open as
`flow`.
