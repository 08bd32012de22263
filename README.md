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
              +---- coil ----+            lumped, 26.5 pH, Q 15 at 60 GHz
              |              |
              +- wiring L ---+            drawn feed and spines, 10.4 pH
              |              |
       TP ----+--------------+---- TN
        |  |  |  |        |  |  |  |
        |  |  | bank     var |  |  +----> buffer ----> LOP/LON ----> LO load
        |  |  |  B4..B0   VTUNE
        |  |  +---------------+
        |  +--> detector (VDET) --+            replica (VREP) <-- VTGT
        |                         +--> comparator <--+
        |                               | CLK
        |                               +--> CMP --> kokum_cal --> T3..T0, EN
      pair (VB) --- E --- tail capacitor
                    |
            tail DAC: 12 fixed units + 4 binary bits of 215 uA, from IREF, gated by EN
```

## Results

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Band code 0, VTUNE 0 V, tail code 0, GHz (-20 / 85 C) | 69.08 / 68.23 | 65.73 / 64.74 | 72.80 / 72.06 | at least 63.0 | tune_hi |
| Band code 31, VTUNE at VDD, tail code 15, GHz (-20 / 85 C) | 53.20 / 53.00 | 50.90 / 50.39 | 55.40 / 55.51 | at most 58.0 | tune_lo |
| Tank amplitude error after calibration, 60 GHz band, % | 9.2 | 8.5 | 6.8 (`over`) | at most 25 | osc |
| Frequency at the calibrated code, band 15, VTUNE VDD/2, GHz | 60.01 | 57.39 | 62.99 | | osc |
| Calibrated tail code | 3 | 7 | 0 (`over`) | | osc |
| Supply power at the calibrated code, mW | 16.35 | 13.84 | 20.09 | at most 30 (tt) | osc |
| Comparator decision at the calibrated code / the code below | 1 / 0 | 1 / 0 | 1 / none | 1 / 0 | osc |
| Start-up on the stored code, band code 0 / 31, ns | 0.74 / 1.00 | 0.78 / 1.11 | 0.61 / 0.88 | at most 3.0 (slow) | cal_hi / cal_lo |
| Largest npn13G2 collector-emitter voltage, band code 0 / 31, V | 1.26 / 1.29 | 1.17 / 1.13 | 1.41 / 1.28 | at most 1.5 (fast) | cal_hi / cal_lo |
| LO swing into the LO load, band code 0 / 31, mV | 616 / 717 | 527 / 523 | 714 / 699 | at least 300 | cal_hi / cal_lo |
| Amplitude error after calibration, band code 0 / 31, % | 17.0 (`over`) / 7.5 | 8.8 / 21.3 | 48.5 (`over`) / 2.9 | | cal_hi / cal_lo |
| SSAP unit, on / off capacitance per side, fF | 8.26 / 4.08 | 9.01 / 4.46 | 7.49 / 3.71 | | ssap_q |
| SSAP unit, on-state Q at 60 GHz / ratio to an NMOS unit | 16.3 / 1.23 | 12.1 / 1.06 | 23.0 / 1.66 | ratio at least 1.2 (stretch) | ssap_q |
| Phase noise at 1 MHz from the 60 GHz band, Leeson estimate, dBc/Hz | -92.0 | -92.7 | -91.2 | at most -88 (stretch) | pn |
| Comparator errors on alternating +5 and -5 mV, of 10 | 0 | 0 | 0 | 0 | cmp_alt |
| Tail current at a strobe against its settled value, worst, % (-20 / 85 C) | 0.60 / 1.23 | 1.26 / 2.38 | 0.35 / 0.73 | at most 1 | dac_settle |

Every figure comes from the schematic, since no layout is drawn yet. Each is from one run of
`signoff sim signoff/kokum.toml BENCH --corner CORNER` on 2026-12-20, and the clean-clone run of
`.ci/run` on the same day (`signoff run`, SIGNOFF OPEN, 13 of 25 rows met) gave the same figures for
every row it judges. The oscillator benches' frequencies read about 0.4% low because of the
integration step (see [the design notes](doc/design_notes.md)). At slow, band code 31 calibrated to
a code whose confirmation read 0 (21% low), and at fast the 60 GHz band and band code 0 need less
than the DAC's least current. Both are open, with every row not met and every part not built, in
`signoff/pending`.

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

`make test` runs the calibration logic's testbench in Icarus, the tests of the Leeson estimate and of
the npn13G2 lister, then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. `make crossings` and `make amp-map` run the longer sweeps outside CI. The clean-clone run
on 2026-12-20 took 24 minutes on 8 cores.

## Design

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols: kokum_pair, kokum_ssap, kokum_var, kokum_dac, kokum_det, kokum_cmp, kokum_buf |
| `spice/` | levels above, hand-written: kokum_bank, kokum_core, kokum_coil, kokum, the logic's d_cosim wrapper, and the bench's LO load |
| `rtl/kokum_cal.sv` | the calibration logic |
| `layout/` | the core's Magic script (`make layout`), its PCell generator and the picture script (`make layout-png`) |
| `benches/` | ngspice benches and the Leeson script |
| `signoff/` | the sign-off configurations (the IP, and the drawn core), the locked limits and the open list |
| `sweeps/` | configurations run by make targets outside CI: the crossings of the ranges and the amplitude map |
| `tests/` | the logic's testbench, the Leeson and npn list tests with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | [design notes](doc/design_notes.md), [design review](doc/design_review.rst), [amplitude map](doc/amplitude.md), [crossings](doc/crossings.md), [run times](doc/runtime.md), the core's layout picture |

### Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V +-5% | one supply; the coil's centre tap is VDD |
| EN | in | CMOS | enables the tail DAC, detector and buffer |
| B4..B0 | in | CMOS | band code; 0 is the highest frequency |
| T3..T0 | in | CMOS | tail code above the fixed 12 units |
| VTUNE | in | 0 to VDD | varactor control; 0 V is the low-capacitance end |
| IREF | in | 50 uA, constant | reference current, sunk into the DAC's reference at 0.55 to 0.86 V |
| VB | in | about 1.09 V at 27 C, -0.87 mV/K | bias of the pair's bases |
| VTGT | in | VDD + 0.25 V | replica target |
| CLK | in | CMOS, 1 GHz | comparator strobe |
| CMP | out | CMOS | 1 when the tank amplitude is at or above target |
| LOP, LON | out | about VDD - 0.3 V | LO drive |

### Calibration

`kokum_cal` works on CLK's falling edges, except for one flop that captures CMP on the rising edge.
A search starts on `start`, on a band change while enabled, or on an enable whose band has no valid
stored code. The routed logic is held to 1.0 ns from CLK's falling edge to its outputs, and every
transistor run delays the outputs by that budget. A code therefore lands 1.0 ns after the edge that
issued it, the next strobe judges it 0.5 ns later, and the comparator's latch holds that decision
until the rising edge after it, where it is captured with about 0.6 ns of setup. A trial takes three
cycles. The first trial code (0111) is applied with EN and is judged on the strobe 3.5 ns after EN
reaches the pins, once the tank and the detector have settled from start-up. The search keeps the
smallest code that reads 1, then confirms that code (1) and the one below it (0), stores the code
with its band and a valid flag, and raises `done`. A search ends with `short` when code 15 still reads
0, and with `over` when code 0 already reads 1. An enable on a band with a valid code applies the
stored code at once. Reset clears the flag, and a band change while disabled only clears it. A search
takes 21 cycles, 21 ns at 1 GHz.

### Simulation notes

The transient benches set the VBIC epitaxial charge `qco` of every npn13G2 to zero with `altermod`,
because ngspice 45 mishandles that charge in a saturated device. The kit's value is 1e-18 C, and no
DC or AC figure moves. The lists of `altermod` lines, saved nodes and collector-emitter stress
measures are generated at build time from the simulated netlist by `benches/npn_list.tcl`, and each
transient run checks the npn13G2 devices of its own netlist against its `qco` lines afterwards and
fails on a difference. The bank's Q and capacitance are judged by `.ac` with the kit's model
unchanged. See the design notes for the evidence.

The core is drawn (`layout/kokum_core.tcl`), clean in the kit's DRC deck and matched in LVS, and
`signoff/kokum_core.toml` judges it with its extraction. The oscillator benches in `signoff/kokum.toml`
simulate the schematic core carrying the drawn wiring as the kit's `cparasitic` loads, read from the
extraction (`spice/kokum_core_loads.sed`), because a transient of the extracted core runs many times
longer than one run is allowed. Every bench places the drawn wiring inductance (10.4 pH, written by the
layout script into `build/layout/kokum_wiring.sp`) between the coil and the core.
