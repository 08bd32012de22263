# KOKUM

KOKUM is a V-band LC VCO hard IP in IHP SG13G2 for a wearable FMCW radar. It tunes from 58 to 63 GHz
with a 5-bit bank of cap_cmim units, each switched by a series-shunt anti-parallel (SSAP) pair of
npn13G2 devices, and an sg13_lv PMOS varactor for fine tuning. A class-C cross-coupled npn13G2 pair
drives the tank from a 12 + 4 bit tail DAC. The calibration logic `kokum_cal` searches each band's
tail code at start-up and keeps the least one whose tank amplitude reaches 0.5 V differential peak,
as judged by a peak detector against a quiet replica and a clocked comparator. A differential pair
buffers the tank into a mixer's LO port. The supply is 1.2 V +-5% from -20 to 85 C.

```
                 VDD (centre tap)
                      |
              +---- coil ----+            lumped, 18.9 pH, Q 15 at 60 GHz
              |              |
              +- wiring L ---+            drawn feed and spines, 17.7 pH, 0.18 Ohm a side
              |              |
       TP ----+--------------+---- TN
        |  |  |  |        |  |  |  |
        |  |  | bank     var |  |  +----> buffer ----> LOP/LON ----> LO load
        |  |  |  B4..B0   VTUNE
        |  |  +---------------+
        |  +--> detector (VDET) --+            replica (VREP) <-- VTGT
        |                         +--> comparator <--+
        |                               | CLK
        |                               +--> CMP --> kokum_cal --> T3..T0, EN, SEARCH
      pair (VB) --- E --- tail capacitor
                    |
            tail DAC: 12 fixed units + 4 binary bits of 226 uA, from IREF, gated by EN;
            steered and driven from a low impedance only while SEARCH is high
```

## Results

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Band code 0, VTUNE 0 V, tail code 8, GHz (-20 / 85 C) | 67.30 / 66.78 | 64.94 / 64.36 | 69.63 / 69.27 | at least 63.0 | tune_hi |
| Band code 31, VTUNE at VDD, tail code 15, GHz (-20 / 85 C) | 57.02 / 56.67 | 54.74 / 54.22 | **59.47 / 59.20** | at most 58.0 | tune_lo |
| Frequency of the 60 GHz band (band code 21, VTUNE 0.88 V) at its calibrated code, GHz | 60.01 | 57.90 | 62.25 | | osc |
| Calibrated tail code, 60 GHz band | 10 | 15 (`short`) | 3 | | osc |
| Tank amplitude error after calibration, 60 GHz band, % | 0.5 | 18.3 | 4.1 | at most 25 | osc |
| Supply power at the calibrated code, 60 GHz band, mW | 24.41 | 19.04 | 30.92 | at most 30 (tt) | osc |
| Comparator decision at the calibrated code / the code below | 1 / 0 | **0** / 0 | 1 / 0 | 1 / 0 | osc |
| Start-up on the stored code from EN low, band code 0 / 31, ns | 1.16 / 0.99 | 1.77 / 2.02 | 0.88 / 0.75 | at most 3.0 (slow) | cal_hi / cal_lo |
| Settled amplitude, two windows 2 ns apart, band code 0 / 31 / 60 GHz band, % | 0.63 / 0.62 / 0.10 | 0.64 / 0.62 / 0.04 | 0.13 / 0.23 / 0.08 | at most 1 | cal_hi / cal_lo / osc |
| Largest npn13G2 collector-emitter voltage on the stored code, band code 0 / 31, V | 1.26 / 1.27 | 1.12 / 1.07 | 1.38 / 1.36 | at most 1.5 (fast) | cal_hi / cal_lo |
| Largest npn13G2 collector-emitter voltage during the search, band code 0 / 31, V | 1.40 / 1.18 | 1.21 / 1.03 | 1.57 / 1.41 | | cal_hi / cal_lo |
| LO swing into the LO load, band code 0 / 31, mV | 494 / 546 | 412 / 384 | 596 / 620 | at least 300 | cal_hi / cal_lo |
| Amplitude error after calibration, band code 0 / 31, % | 0.5 / 0.1 | 1.4 / **31.5** (`short`) | 14.9 (`over`) / 3.7 | at most 25 | cal_hi / cal_lo |
| Tail current error at a strobe, worst, % (-20 / 85 C) | 0.47 / **1.34** | 0.85 / **2.33** | 0.21 / 0.71 | at most 1 | dac_settle |
| DAC supply over its output current with SEARCH low, codes 0 and 15, % (-20 / 85 C) | 7.74 / 7.47 | 7.95 / 7.69 | 7.58 / 7.36 | at most 10 | dac_settle |
| Tail current moved by the hand-over, tail steps (-20 / 85 C) | 0.12 / 0.23 | 0.10 / 0.23 | 0.15 / 0.28 | at most 1 | dac_settle |
| Supply current with EN low, uA (-20 / 85 C) | 21.5 / 23.8 | 18.9 / 20.5 | 24.9 / 30.4 | at most 50 | idle |
| Comparator latch decision at 5 mV (CLK at the pin to the StrongARM's outputs half VDD apart, not to CMP), ps | 256 | 399 | 206 | at most 400 | cmp_alt |
| Comparator errors on alternating +5 and -5 mV, of 10 | 0 | 0 | 0 | 0 | cmp_alt |
| Comparator offset, mean - 3 sigma / mean + 3 sigma, 10 samples, mV | -8.1 / 8.5 | -7.9 / 8.0 | -8.9 / 10.0 | within 10 | cmp_mm |
| Detector minus replica, mean - 3 sigma / mean + 3 sigma, 10 samples, mV | -9.9 / **10.7** | **-11.1** / 7.3 | **-12.4 / 10.9** | within 10 | det_mm |
| Detector and comparator trip point, mean - 3 sigma / mean + 3 sigma, mV | -8.0 / 14.99 | -4.2 / **17.2** | -8.9 / **16.5** | within 15 | det_mm |
| Least bank step between adjacent codes over 10 samples, fF | 3.03 | 3.34 | 2.74 | at least 0 | bank_mm |
| SSAP unit, on-state Q ratio to an NMOS unit | 1.23 | 1.06 | 1.66 | at least 1.2 (stretch) | ssap_q |
| Phase noise at 1 MHz from the 60 GHz band, Leeson estimate, dBc/Hz | -91.9 | -93.0 | -91.0 | at most -88 (stretch) | pn |
| Least small-signal overlap of adjacent codes, MHz | 581 | 492 | 659 | at least 150 | core_ac |

Bold figures miss their limit and stand on the open list. Every bench that holds the core simulates
its extraction (capacitance only, with the MOS fingers merged, see Simulation notes), with the drawn
wiring's inductance and loss and the schematic detector, comparator and buffer. The block benches
(`dac_settle`, `cmp_alt`, `cmp_mm`, `det_mm`, `bank_mm`, `ssap_q`) simulate their schematic cells.
Each figure is from the clean-clone run of `.ci/run` on commit 990cbb9, 2026-12-21 (`signoff run`,
SIGNOFF OPEN for the IP and SIGNOFF PASS for the core). Every frequency is read with the trapezoidal
rule's warping taken out for the step that made it, so its step error is well under 0.05% (see [the
design notes](doc/design_notes.md)). The top row has 2.2% of margin at slow, 85 C on that figure.
The drawn core is 157,030 um2, clean in DRC and matched in LVS.

The tuning range misses 58 GHz at band code 31 at fast, because the drawn tank's fixed capacitance
and the coil's fixed Q leave the bank no span to gain at a fixed Rp (design notes, "Span of the bank
at a fixed Rp"). At slow the DAC's 27 units fall short of what band code 31 and the 60 GHz band
need, so their searches end `short` and the comparator rightly reads 0 at code 15, while a larger
unit would take band code 0 at fast past 25% over (tank amplitude against tail current). The DAC
settles to within 1% by each strobe except at 85 C at tt and slow, where VB is still recovering, and
the detector's follower mismatch takes the detector and comparator past their budgets. These, with
every part not built yet, are listed in `signoff/pending`.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45 with its d_cosim
libraries for Icarus (`ivlng.so`, `ivlng.vpi`), Icarus Verilog, Magic, KLayout, tclsh, GNU make, and
the sign-off command `signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failure is on the open list.

To build every netlist and run the whole oscillator at typical, calibrating itself and printing its
figures:

    make main

To run the tests, as CI does (`.ci/run` calls this after installing its packages):

    make test

`make test` runs the calibration logic's testbench in Icarus, the tests of the Leeson estimate, of
the npn13G2 lister, of the extraction's reduction and its comparison with the full extraction, of
the wiring formulas, of the tank noise source, of the tank window's measures, of the calibrating
runs' restart script and of the DAC's figures, then `signoff run` on
each configuration in `signoff/`, and prints
`signoff/pending`. `make crossings` and `make amp-map` run the longer sweeps outside CI. The clean-clone
run on 2026-12-21 took 30 minutes on 8 cores and 169 CPU minutes (see [run times](doc/runtime.md)).

## Design

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols: kokum_pair, kokum_ssap, kokum_var, kokum_dac, kokum_det, kokum_cmp, kokum_buf |
| `spice/` | levels above, hand-written: kokum_bank, kokum_core, kokum_coil, kokum, the logic's d_cosim wrapper, and the bench's LO load |
| `rtl/kokum_cal.sv` | the calibration logic |
| `layout/` | the core's Magic script (`make layout`), its PCell generator, the extraction's reduction for the benches and the picture script (`make layout-png`) |
| `benches/` | ngspice benches, the Leeson script, the npn13G2 lister and the tank noise source |
| `signoff/` | the sign-off configurations (the IP, and the drawn core), the locked limits and the open list |
| `sweeps/` | configurations run by make targets outside CI: the crossings of the ranges and the amplitude map |
| `tests/` | the logic's testbench, the Leeson, npn list, extraction and tank noise tests with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | [design notes](doc/design_notes.md), [design review](doc/design_review.rst), [amplitude map](doc/amplitude.md), [crossings](doc/crossings.md), [run times](doc/runtime.md), the core's layout picture |

### Planted faults

Each patch in `tests/faults/` is a deliberate slip that a sign-off run applies to a copy of the
project, with the row that must catch it.

| Patch | Slip | Caught by | Status |
|---|---|---|---|
| `unit_tn_plate_open.patch` | the bank unit's TN-side MIM plate left off the spine in the layout | LVS of `signoff/kokum_core.toml` | runs in sign-off |
| `det_follower_size.patch` | the detector's followers drawn at Nx 8 instead of Nx 1 | `tune_top` | runs in sign-off |
| `dac_enf_driver.patch` | the DAC's ENF driver PMOS drawn 0.5 um wide instead of 8 um | `startup_bottom` (4.37 ns against 3) | runs in sign-off |
| `dac_enable_inverter.patch` | the DAC's EN inverter NMOS drawn 0.5 um wide instead of 3 um | none: start-up 2.94 ns against 3 | recorded miss, runs in no sign-off |

### Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V +-5% | one supply; the coil's centre tap is VDD |
| EN | in | CMOS | enables the tail DAC, bank, comparator, detector and buffer |
| SEARCH | in | CMOS | high while `kokum_cal` searches, so that the DAC steers its unselected bits and drives NBIAS from a low impedance |
| B4..B0 | in | CMOS | band code; 0 is the highest frequency |
| T3..T0 | in | CMOS | tail code above the fixed 12 units |
| VTUNE | in | 0 to VDD | varactor control; 0 V is the low-capacitance end |
| IREF | in | 50 uA, constant | reference current, sunk into the DAC's reference diode at 0.27 to 0.42 V |
| VB | in | about 1.09 V at 27 C, -0.87 mV/K | bias of the pair's bases |
| VTGT | in | VDD + 0.25 V | replica target |
| CLK | in | CMOS, 1 GHz | comparator strobe |
| CMP | out | CMOS | 1 when the tank amplitude is at or above target |
| LOP, LON | out | about VDD - 0.3 V | LO drive |

### Calibration

`kokum_cal` works on CLK's falling edges, except for one flop that captures CMP on the rising edge. A
search starts on `start`, on a band change while enabled, or on an enable whose band has no valid
stored code. The routed logic is held to 1.0 ns from CLK's falling edge to its outputs, and every
transistor run delays the outputs by that budget. A code therefore lands 1.0 ns after the edge that
issued it. The tank's amplitude and the comparator's input take about 2.2 ns more to follow it, so the
third strobe after it lands judges it, 2.5 ns later, and the comparator's latch holds that decision
until the rising edge after it, where it is captured. `cmp_alt` reads CMP, loaded by 3 fF, within 10%
of the right rail 50 ps before that edge at every corner; no bench times CMP's own delay from the
strobe. A trial takes five cycles. The first trial code (0111) is applied with EN and is judged on the
strobe 3.5 ns after EN reaches the pins, once the tank and the detector have settled from start-up. The
search keeps the smallest code that reads 1, then confirms that code (1) and the one below it (0),
stores the code with its band and a valid flag, and raises `done`. A search ends with `short` when code
15 still reads 0, and with `over` when code 0 already reads 1. An enable on a band with a valid code
applies the stored code at once. Reset clears the flag, and a band change while disabled only clears
it. A search takes 32 cycles, 32 ns at 1 GHz.

### Simulation notes

The transient benches set the VBIC epitaxial charge `qco` of every npn13G2 to zero with `altermod`,
because ngspice 45 mishandles that charge in a saturated device. The kit's value is 1e-18 C, and no
DC or AC figure moves. The lists of `altermod` lines, saved nodes and collector-emitter stress
measures are generated at build time from the simulated netlist by `benches/npn_list.tcl`, and each
transient run checks the npn13G2 devices of its own netlist against its `qco` lines afterwards and
fails on a difference. The bank's Q and capacitance are judged by `.ac` with the kit's model
unchanged. Every transient bench kicks the tank's start-up with 3 uA rms of thermal noise drawn every
5 ps. The calibrating runs draw it only around each start-up, from a source written at build time by
`benches/tank_noise.tcl` with a fixed seed, because a `trrandom` source sets a breakpoint at every draw
and cost a fifth of their run time. See the design notes for the evidence.

The core is drawn (`layout/kokum_core.tcl`), clean in the kit's DRC deck and matched in LVS, and
`signoff/kokum_core.toml` judges it with Magic's extraction. Every bench in `signoff/kokum.toml` that
instantiates the core simulates its capacitance-only extraction with the parallel MOS fingers merged
into one device each and the shorted dummies dropped (`layout/reduce_extraction.tcl`, built by `make all`
from `signoff extract`), which signoff matches against the schematic before it simulates. The benches
use ngspice's KLU solver, which runs the extracted core about as fast as the schematic. Every bench places the drawn
wiring's inductance and 60 GHz loss (17.7 pH and 0.18 Ohm a side, written by the layout script into
`build/layout/kokum_wiring.sp`) between the coil and the core.
