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
`cmp_alt` at slow, -20 C, and the offset is the sigma of ten samples of `cmp_mm` at tt.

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

The offset was split by running `cmp_mm` with mismatch on one group of devices only (10 seeds on the
first version, 6 to 8 on the others). The latch NMOS dominates because the pair builds little gain
before the latch turns on.

| Devices with mismatch | First version, tt | 4 um latch, tt | Present, fast |
|---|---|---|---|
| followers MF1, MF2 | 2.4 mV | 2.2 mV | 1.8 mV |
| input pair MI1, MI2 | 4.3 mV | 3.1 mV | 2.4 mV |
| latch ML1 to ML4 | 3.7 mV | 3.4 mV | 2.3 mV (NMOS only) |
| follower loads | 1.1 mV | 0.3 mV | |
| reset devices | 1.8 mV | 0.5 mV | |

A pair of 11 um2 (0.35 um long) or a 16 um latch NMOS moved the offset by less than the spread of ten
samples and cost 20 to 40 ps at slow, so neither was kept.

### Results

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Longest decision, -20 / 85 C, ps | 236.4 / 240.8 | 361.2 / 331.0 | 178.3 / 192.9 | at most 400 |
| Wrong decisions of 10, -20 / 85 C | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Offset sigma over 10 samples, mV | 3.37 | 3.01 | 4.05 | |
| Offset, mean plus 3 sigma / mean minus 3 sigma, mV | 11.8 / -8.4 | 10.4 / -7.7 | 14.1 / -10.2 | at most 10 |
| Supply current, -20 / 85 C, uA | 425 / 432 | 360 / 365 | 485 / 494 | about 500 |
| Input capacitance at INP, reset / strobe, fF | 22.9 / 24.0 | 25.7 / 27.0 | 21.2 / 22.4 | hold at least 15 times |

The supply current is the average over the ten strobes of `cmp_alt`, of which 36 to 73 uA is the
followers and their reference. The input capacitance is read from `.ac` with CLK held low or high, so
the 0.5 pF hold is 18.5 times the largest value. The kick at each strobe moves both holds together by
up to 18 mV through the 200 Ohm source of the benches, and their difference by under 0.3 mV.

The decision time is met with 39 ps to spare at slow. The offset misses 10 mV at 3 sigma at every
corner, by 0.4 to 4.1 mV, and stays on the open list. The worst corner (14.1 mV) still fits the 15 mV that the amplitude
budget allows for the detector and comparator together, as long as the detector adds no more than
about 5 mV at 3 sigma in quadrature. A lower offset needs more gain ahead of the latch, since larger devices now cost
decision time faster than they remove offset.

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
its settled level. The DAC's output current moves about 0.1%/mV with E near 0.2 V, so at 85 C, where
VB moved 11 mV after EN at slow, every strobe reads 0.6 to 1.5% high. With the VB source made stiff in
a trial run, the floor at slow, 85 C fell to about 0.3%. A flatter DAC at 0.15 to 0.25 V on E, or a
stiffer VB source, removes it. With the strobe 0.5 ns after a code lands (the logic's 1.0 ns budget),
the worst error is 0.83% at tt, -20 C, 1.61% at tt, 85 C, 3.4 to 5.4% at slow and fast, and 2.5 to
4.7% at the crossings (clean-clone run and crossings run, 2026-12-21). It stays on the open list.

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
temperature ends. IREF stays constant, and the unit is 215 uA: band code 31 at slow, -20 C then ends
24.7% low at code 15 and band code 0 at fast, 85 C 15.9% high at code 0, both inside the 25% rows, while
band code 31 at slow, 85 C stays 32% low (open).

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

## Extracted core in a transient

With the layout key set, `tune_hi` at slow, 85 C on Magic's extraction did not finish within 20 CPU
minutes, against about 2 minutes on the schematic. The extraction holds every MOS finger as a device
(1310 of them, 160 of them dummies) and 6989 capacitances, 4796 of them under 0.1 fF. Moving the
coupling capacitances under 0.5 fF to ground gave 51 s for 0.4 ns of simulation, still four times the
schematic, and joining the fingers into single devices made it slower (234 s). The benches therefore
simulate the schematic core with the drawn wiring back-annotated as the kit's cparasitic loads
(`spice/kokum_core_loads.sed`: the tank spines, the TP-TN coupling and every unit's inner nodes, from
the extraction), and the extraction itself is simulated by `core_ac` in the core's configuration. The
transistor rows on the extraction stay on the open list.

## Logic delay and trial timing

The routed logic is held to 1.0 ns from CLK's falling edge to its outputs, so a code lands on the DAC
1.0 ns after the edge that issued it and the next strobe judges it 0.5 ns later. A strobe's decision
is held by the comparator's SR latch until the next strobe has decided, so the logic captures CMP on
the rising edge after the strobe, with about 0.6 ns of setup, and uses it on the next falling edge. A
trial therefore takes three cycles, and a whole search with its two confirmations 21 cycles after the
first trial's wait. The calibrating runs grew from 21.3 to 30.7 ns of simulated time, and their step went
from 0.75 to 1 ps to keep each run near 10 CPU minutes. The calibrating runs' frequencies therefore read
about 1.3% low, and the tuning benches keep 0.75 ps.

## Detector hold after a step down

With the faster StrongARM, `osc` at tt calibrated the 60 GHz band to tail code 1 instead of 3, and the
confirmation of code 1 read 0. The search read code 1 at the first strobe after the step down from
code 3, while the detector's hold was still falling: the larger input followers couple a larger kick
into VDET at each strobe, the peak detector refills the downward part at once, and only its 100 uA sink
removes the upward part. The sink is now about 200 uA, so the 0.5 pF hold falls 0.4 V/ns and follows a
step down within the 0.5 ns before a strobe, and the replica's sink ratio was re-centred to 7.5 for it
(9.5 and 5.9 read 13 mV off either way, `det_mm` at tt). `decision_at_cal` is met at every corner in the
clean-clone run of 2026-12-21.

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
