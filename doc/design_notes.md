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

The comparator is now a StrongARM again, with an NMOS pair behind two PMOS source followers that share
the same shift. Several attempts at slow with +-5 mV at 0.55 V showed where the time goes:

| Attempt at slow | Result |
|---|---|
| PMOS pair of 16 um, outputs reset low, NOR latch | outputs never split by half the supply within the 0.5 ns phase |
| the same with the pair's and latch PMOS wells on their sources, latch PMOS 6 um | outputs rise to 0.55 V together and stall |
| NMOS pair behind followers loaded by 0.5 um by 4 um PMOS devices | the pair's turn-on pulls the shifted inputs from 1.01 V to 0.49 V, and the outputs split after about 480 ps |
| followers on 7 kOhm rppd loads with 150 fF MIM decoupling | 330 to 350 ps, but the shifted difference settles too slowly for alternating inputs |
| NMOS pair of the same size as dummies, source and drain on the clock, on each shifted input | the kick is cancelled, but the clock buffer carries the load and reset no longer completes |
| followers without decoupling, two-stage clock buffer, wide latch | 455 ps, 0.33 mA |

Two effects dominate. The pair's channel charge, drawn from the follower outputs when the tail turns
on, moves the shifted inputs by up to 0.5 V, which only a large capacitance or dummy devices in
antiphase absorb. At slow, both latch inverters cross near 0.55 V, where the NMOS and PMOS are barely
above threshold, so regeneration runs with a time constant of about 55 ps. The followers also keep only
0.6 of the input difference, because a 7 kOhm load has little headroom against their one Vgs of
shift. At slow the decision takes 455 ps at -20 C and 408 ps at 85 C, and CMP settles after the
falling edge at which `cmp_alt` reads it. This stays on the open list.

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
read 0. The fix is a longer first trial, or a faster droop of the hold during start-up. It is not
made yet and stays on the open list.

## Least tail current at the fast corner

At fast (85 C), band code 0 at tail code 0 swings 0.80 V, and both band code 0 and the 60 GHz band
calibrate to tail code 0 with `over` set (48.5% and 6.8% high). The bank's on-state Q and the pair's
gain are both highest there, so the needed current spreads by more than the DAC's fixed 27:12. The
unit current, the fixed segment or a corner-tracking reference must change, and the amplitude row of
the model will judge it. It stays on the open list.
