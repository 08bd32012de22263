KOKUM design review
===================

The plan was reviewed before any circuit was designed, by hand calculation from the specification,
the locked limits and the kit's device models (R1 to R10), again later on the plan alone (1 to 3), and
a second time after the first whole circuit had run at typical (R11 to R22), a third time on the
drawn and extracted core, by reading its netlists, benches, layout script and notes and by runs of its
decks with one change each (R23 to R31), and once more on the comparator's timing figures (R32).
Each row gives the failing case, its severity, the fix now in the design or the reason for none, and
the bench or run that covers it. Benches are run with ``signoff sim signoff/kokum.toml BENCH --corner
CORNER``. Figures of R1 to R10 and 1 to 3 are from the schematic on 2026-12-20, and those of R11 to R22
from the drawn core's extraction with its fingers merged, or from the schematic where a row says so,
on 2026-12-21. Figures of R23 to R31 are from ``signoff sim`` on the same extraction on 2026-12-21,
and the README's results table gives the clean-clone run's.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bank's switches add about 7.5 fF to each inner node, so a 2 fF unit could not give the
       capacitance ratio that the corners need (1.14 to 1.33 against about 1.43).
     - serious
     - A unit MIM of 8.3 fF a side on the switch node gives 8.26 fF on and 4.04 fF off per side at
       tt, and a whole-tank ratio of 1.73. The coil is chosen from the unit's figures.
     - ``ssap_q`` at tt, slow and fast (on 7.49 to 9.01 fF, off 3.71 to 4.46 fF); ``tune_hi`` and
       ``tune_lo`` at -20 and 85 C at every corner (64.74 GHz and 55.51 GHz at the worst ends).
   * - R2
     - Every enable restarted the search, so start-up never happened at the calibrated code and took
       past 3 ns at slow.
     - serious
     - ``kokum_cal`` stores the code with its band and a valid flag, and an enable on the stored band
       applies the code at once.
     - ``cal_hi`` and ``cal_lo`` at every corner (search, EN cycle, start-up 0.61 to 1.11 ns); the
       logic's testbench case of an enable cycle on an unchanged band.
   * - R3
     - A PMOS-input StrongARM into a NAND latch forced CMP to 1 in every reset phase.
     - serious
     - The comparator's decisions reset low into an SR latch that holds CMP through the reset phase,
       and the logic samples CMP on CLK's falling edge. The comparator is a double-tail latch, because
       a StrongARM was too slow at slow (see the design notes).
     - ``cmp_alt`` at every corner (no error in 10 decisions); ``osc`` (``dec_cal`` 1 and
       ``dec_below`` 0 at tt and slow).
   * - R4
     - Tank Q at code 31 and the spread of the needed current past the DAC's 2.25:1 span.
     - moderate
     - A DAC unit of 200 uA (2.4 to 5.4 mA); ``kokum_cal`` raises ``short`` at code 15 and ``over`` at
       code 0 and never returns an end code silently.
     - ``cal_lo`` at slow and ``cal_hi`` at fast; the logic's testbench cases at thresholds 0 and
       "never". Still open: at fast, band code 0 and the 60 GHz band need less than the DAC's 12
       fixed units (``over``, 48.5% high at band code 0), and at slow band code 31 settled 21% low.
   * - R5
     - The hold-capacitor rule and the offset budget contradicted each other.
     - moderate
     - 0.5 pF holds and comparator input devices of at least 2 um2.
     - The amplitude row's mismatch run belongs to the model, which is not built yet.
   * - R6
     - Calibrating runs of 16 to 20 ns or a trim search of restarted transients put sign-off past its
       time.
     - moderate
     - The logic acts through d_cosim in the run, with a stored code. Each trial takes two cycles
       (case 1 below), so a search takes 13 cycles.
     - The CPU time of each bench, listed in the run-time table.
   * - R7
     - Tuning benches at three times the calibrated current forward-biased the pair's base-collector
       junction.
     - moderate
     - ``tune_hi`` runs at tail code 0 and ``tune_lo`` at tail code 15, and the calibrating benches
       print the frequency at the calibrated code.
     - ``f_ghz`` of ``cal_hi`` and ``cal_lo`` beside ``tune_hi`` and ``tune_lo``.
   * - R8
     - A wrong Vbe slope for VB left the DAC starved.
     - moderate
     - VB comes from a diode-connected npn13G2 at the pair's current density plus 150 mV, so it tracks
       Vbe (about -0.9 mV/K measured).
     - ``dac_min_v`` (at least 0.19 V) and ``vbc_max_v`` (at most 0.34 V, slow) printed by ``osc``,
       ``cal_hi`` and ``cal_lo`` at every corner.
   * - R9
     - The varactor's oxide saw 1.5 to 1.7 V at fast.
     - moderate
     - The varactor is AC-coupled through MIMs with its gate biased at VDD/2 through rhigh.
     - ``vox_max_v`` printed by ``osc``, ``cal_hi`` and ``cal_lo`` (at most 0.94 V, fast, VTUNE at 0 V).
   * - R10
     - The bank's base current ran through the B pins' 1 kOhm.
     - moderate
     - A CMOS inverter pair per bit inside ``kokum_bank`` drives SEL, sized for its units.
     - ``ssap_q`` drives its unit through the same inverter pair; ``bank_dc`` prints the bank's supply
       current (2.0 mA at band code 12 and 4.95 mA at code 31, tt).
   * - 1
     - With the tail changing on a falling edge and strobed half a cycle later, 0.55 ns of routed logic
       delay at slow makes each strobe judge the previous code, and a band needing code 7 returns
       code 3 (-29% with the offset budget).
     - serious
     - Each trial now takes two cycles and is strobed 1.5 cycles after its code changes. The logic's
       outputs leave 0.48 ns after the falling edge in every transistor run. The flow's constraints on
       tail and cmp delay belong to the flow, which is not built yet.
     - ``osc``, ``cal_hi`` and ``cal_lo`` with the delayed outputs; the logic's testbench, whose
       comparator sees tail 0.55 ns late.
   * - 2
     - After reset, an enable with no start reused a reset value as the stored code; a band change while
       disabled either woke the oscillator or left the old code in place.
     - serious
     - A valid flag is stored with band and code and cleared by reset. An enable searches unless the
       flag is valid for the present band. A band change while enable is low only clears the flag.
     - The logic's testbench cases: enable after reset, band change while disabled, band change while
       enabled.
   * - 3
     - The model's band overlap rests on a varactor span that is compared with the transistors only at
       mid VTUNE, where a span error can cancel.
     - moderate
     - The model is not built yet. Its fit must compare the varactor span at code 31 with VTUNE at both
       ends at every corner and fail on a span error of more than a few percent.
     - Open with the model.
   * - R11
     - The needed tail current spread past the DAC's 27:12. At 12 units band code 0 swung 0.32 V at
       slow, 85 C and 0.98 V at fast, -20 C, and calibration ended with ``over`` at tt and fast.
     - serious
     - The conversion A / (I Rp) was found to stay within 0.83 to 0.93, so the spread came from Rp and
       from the start-up threshold. The base coupling grew to 96 fF and VB rose by 60 mV, which gave
       2.6:1 on the first tank. The drawn wiring then forced the coil to 26.5 pH, and the spread grew to
       about 3.2:1. On the extraction the unit is 226 uA, which keeps the range ends within the 25%
       rows at slow and fast. Band code 31 at slow, 85 C stays outside 20% (open).
     - ``make amp-map`` (table in the amplitude notes); ``cal_hi`` and ``cal_lo`` amplitude rows at every
       corner; ``over`` and ``short`` printed by every calibrating bench.
   * - R12
     - The tail current was judged before NBIAS settled (24% high 8 ns after EN).
     - serious
     - NBIAS is driven from about 30 Ohm by a gated diode while EN is high, and the bits are steered
       between E and a dummy node, and the bit drivers make before they break. The error at a strobe
       0.5 ns after its code lands fell from 48 to 87% to 0.8 to 1.6% at tt and 1.7 to 2.7% at slow and
       fast. With four-cycle trials a code is judged 1.5 ns after it lands, and the worst error is 0.5 to
       1.0% at fast, 0.8 and 1.6% at tt and 0.9 and 2.3% at slow, at -20 and 85 C. The rest comes from
       VB's 1 kOhm, 10 pF source, which settles in about 20 ns after the pair's base current changes
       (open).
     - ``dac_settle`` at every corner and both temperature ends; NBIAS printed at every strobe by
       ``osc``, ``cal_hi`` and ``cal_lo``.
   * - R13
     - Routed logic cannot meet the 0.48 ns output delay that the transistor runs assumed.
     - serious
     - Every transistor run gives the logic's outputs the flow's budget of 1.0 ns. On the extracted
       core the tank's amplitude and the comparator's input take about 2.2 ns to follow a new code, so
       a trial takes five cycles: the code lands 1.0 ns after its falling edge, the third strobe after
       it judges it 2.5 ns later, and the comparator's latch holds that decision until the rising edge
       after the strobe, where CMP is captured.
     - ``osc``, ``cal_hi`` and ``cal_lo`` with the delayed outputs; the logic's testbench with 1 ns
       output delay, 2.2 ns of settling after a code lands and CMP 0.95 ns after its strobe.
   * - R14
     - The wiring inductance between coil and bank takes the top margin, and a capacitance-only
       extraction does not see it.
     - serious
     - The layout script prints the feed and spine lengths and the loop inductance, (mu0/pi) len
       acosh(d/w), and writes 10.4 pH (each branch's feed plus a third of its spine, the two branches in
       parallel) into an include that stands between coil and core in every bench. The coil is 26.3 pH.
     - ``tune_hi`` at slow, 85 C (63.67 GHz on the extraction); the script's printout.
   * - R15
     - The model-fit accuracy and the CI time do not fit together.
     - serious
     - Unchanged: the model is not built yet, and its fit will extrapolate from 0.75 and 0.5 ps runs.
     - Open with the model.
   * - R16
     - A StrongARM cannot decide after CLK falls.
     - moderate
     - The StrongARM, with a resistively loaded preamplifier ahead of it for offset, splits its
       outputs by half VDD within 398.5 ps of CLK at slow, -20 C and 5 mV, measured inside the cell
       and not at CMP.
     - ``cmp_alt`` decision time at every corner and both temperature ends (row
       ``comparator_decision_time``).
   * - R17
     - The bottom overlap is about half the plan's figure.
     - moderate
     - The varactor's swing grew to about 9 fF a side (5.2/0.5 um PMOS on 63 fF MIMs).
     - ``core_ac`` on the extraction in the core's configuration: 566, 475 and 645 MHz at tt, slow and
       fast.
   * - R18
     - Extracted wiring stays at its typical value at the cap corners.
     - moderate
     - Covered by the top margin, which the coil holds at 2.2%.
     - ``tune_hi`` at slow, 85 C.
   * - R19
     - The comparator was not the specification's StrongARM.
     - moderate
     - A StrongARM with one clocked tail, an NMOS pair behind PMOS source followers, a cross-coupled latch
       with reset devices and equalizers, and an SR latch holding CMP through reset.
     - ``cmp_alt`` and the decision rows at every corner.
   * - R20
     - The first trial read the start-up overshoot (slow, band code 31, 21% low).
     - moderate
     - The first trial is judged on the strobe 3.5 ns after EN reaches the pins.
     - ``cal_lo`` at slow; the testbench case ``first_trial_after_overshoot``.
   * - R21
     - A hand-written device list misses extracted devices.
     - moderate
     - The qco workaround, the saves and the stress lines are generated at build time from the simulated
       netlist by ``benches/npn_list.tcl``, and each transient run checks its own netlist's npn13G2
       devices against its qco lines and fails on a difference.
     - Every transient bench (``npn_devices`` printed); ``tests/npn/run.tcl``.
   * - R22
     - The calibrating runs took 18 to 21 CPU minutes.
     - moderate
     - The calibrating runs save only the nodes they measure, draw the tank noise only around each
       start-up and take steps of up to 1.25 ps. With four-cycle trials (R13) they simulate 32.5 and
       35.7 ns and printed 13 to 20 minutes each in the clean-clone run, where the whole run took 225
       CPU minutes, against 12 and 200 (open).
     - The run-time table from the clean-clone run.
   * - R23
     - Calibration saved no power: every unselected DAC bit was steered to a dummy fed from VDD and
       the 4 mA NBIAS driver stayed on while EN was high, and with EN low the bank's drivers and the
       DAC's feeds still drew current (510 to 554 uA).
     - serious
     - ``kokum_cal`` raises SEARCH while it searches. The DAC steers its unselected bits and drives
       NBIAS from its low-impedance driver only then and for a few ns after EN rises or SEARCH
       falls, and a one-thirty-second slice of the driver holds NBIAS after it. The bank's drivers,
       its bias dividers, the varactor's divider, the comparator and the buffer are gated by EN.
     - ``dac_overhead`` (at most 10%, 7.4 to 8.0% at codes 0 and 15 on the schematic), ``idle_current``
       (at most 50 uA, 18.9 to 30.4 uA on the extraction), ``dac_handover`` and ``handover_steps`` of
       ``osc``, and the power row.
   * - R24
     - The start-up rows could not fail: the final amplitude was read 2.6 ns after EN, the restart
       came 2 ns after ``done`` with the bias nodes warm, and a tank that overshoots and collapses
       was timed to its first peak.
     - serious
     - ``cal_hi`` and ``cal_lo`` run the search, then restart on the stored code from an operating
       point with EN low. The amplitude is read in two 20-cycle windows 2 ns apart, whose agreement
       is printed as ``amp_settle_pct``. Start-up runs from EN's midpoint to the half-cycle peak from
       which the tank stays at 90% of its settled swing, and a restart that never starts reads the
       run's length. The DAC's start on a stored code no longer collapses the tank at slow.
     - ``startup_top``, ``startup_bottom``, ``amp_settle_top``, ``amp_settle_bottom``,
       ``amp_settle_main``, the planted fault ``dac_enf_driver`` and the tank window's tests
       ``collapse_known`` and ``dead_after_enable``.
   * - R25
     - The wiring's inductance came from a round-wire formula (10.4 pH).
     - serious
     - The layout script takes the coplanar-strip inductance mu0 K(k)/K(k') with k = s/(s + 2w), cited
       beside it, 0.675 pH/um and 17.67 pH in series, and the coil is re-centred to 18.9 pH.
     - ``tune_top`` and ``tune_bottom`` on the extraction with the generated include;
       ``tests/wiring/run.tcl``.
   * - R26
     - The wiring had no loss.
     - serious
     - Each branch carries its 60 GHz resistance from its drawn width and length and TopMetal2's skin
       depth (0.373 um, 0.178 Ohm a side, wiring Q 18.7), and the amplitude map was redone on it.
     - The amplitude rows and the amplitude map; ``tests/wiring/run.tcl``.
   * - R27
     - The amplitude rows never ran where the needed current is extreme.
     - serious
     - The locked amplitude and overlap rows run at -20 and 85 C at every corner. ``make crossings``
       calibrates band code 0 at fast_cold and band code 31 at slow_hot on the transistors. The
       needed current spans 2.97:1 against the DAC's 27:12, so the DAC's unit stays where the top
       row holds, and the spread is open.
     - The crossings table, the model's amplitude row, and ``amplitude-spread`` on the open list.
   * - R28
     - Trapezoidal steps read the frequency low, which helped ``tune_bottom``.
     - serious
     - The tank window undoes the trapezoidal rule's frequency warping for each step it measures and
       prints the correction as ``f_step_err_pct``. On the earlier coil ``tune_lo`` at fast, -20 C read
       59.358 GHz at 0.75 ps and 59.361 GHz at 0.25 ps, against 59.356 GHz extrapolated from 0.5 and
       0.25 ps.
     - ``tune_top`` and ``tune_bottom``; the tank window's tests ``rising_known`` and ``ngspice_lc``.
   * - R29
     - The power row was read at about 62 GHz.
     - moderate
     - ``osc`` runs band code 21 at VTUNE 0.88 V, 60.00 GHz at tt step-corrected.
     - ``power`` and ``f_ghz`` of ``osc`` at tt.
   * - R30
     - The reduced extraction was checked for run time only.
     - moderate
     - A test compares the resonance and Rp of the reduced and the full extraction at band codes 0 and
       31 by ``.ac`` (within 0.03% and 0.3%, against 0.1% and 1%).
     - ``layout/compare_extraction.tcl`` in ``make test-own``.
   * - R31
     - Search trials at band code 0 at fast stressed the pair towards 1.6 V.
     - moderate
     - The calibrating runs print ``vce_search_v``, the largest collector-emitter voltage over the
       search. At band code 0 at fast it reads 1.574 V in the first trial's start-up, under the 1.6 V
       at which the kit's model warns even with the 1.25 ps sampling error, and the design notes give
       the argument and its limits.
     - ``vce_search_v`` of ``cal_hi`` at fast.
   * - R32
     - The latch's decision time was read as CMP's, with 0.6 ns of setup.
     - moderate
     - The rows name the latch's split, the setup claim is withdrawn, and the logic's testbench delays
       CMP 0.95 ns.
     - ``cmp_alt``; the logic's testbench.
