KOKUM design review
===================

The plan was reviewed before any circuit was designed, by hand calculation from the specification,
the locked limits and the kit's device models (R1 to R10), and again later on the plan alone (1 to 3).
Each row gives the failing case, its severity, the fix now in the design or the reason for none, and
the bench or run that covers it. Benches are run with ``signoff sim signoff/kokum.toml BENCH --corner
CORNER``, and their figures are from the schematic, on 2026-12-20.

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
