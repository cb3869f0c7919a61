Design review
=============

The findings of the design review of the plan (R1 to R9) and two cases from a second
reading of the plan and the specification (C1 and C2) are listed with the case that failed,
its severity, the fix and the test or run that covers it. "Not yet built" names the bench or
check that will cover it once the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A power-up reference that followed VDDA kept the rail-to-reference ratio at 2.0, so
       every decision was high and only the power-on reset held RST_N.
     - misses powerup_hold with a good circuit
     - In the power-up benches VREF and IBIAS rise with VDDA and are held at 0.600 V and
       1 uA from VDDA = 1.2 V on, as a bandgap would hold them.
     - powerup bench, 10 us and 100 us ramps, every corner (row powerup_hold)
   * - R2
     - Thresholds read at RST_N add one clock of ramp falling and seven rising, which puts
       an ideal circuit at 19.65 to 20.65 mV of hysteresis.
     - misses hysteresis with an ideal circuit
     - vfall_v and vrise_v are the rail at the strobe of the first decision of the new
       sign. The RST_N lag is printed apart (rst_fall_v, rst_rise_v).
     - fall and hyst benches; tcltest cases threshold-fall and threshold-sign
   * - R3
     - A sequencer that cleared every flop came out of reset with hysteresis off, so a rail
       between the two thresholds released reset.
     - breaks the release rule
     - The power-on reset puts the sequencer in its asserted state asynchronously, and
       hyst_l is the complement of RST_N by construction (rtl/seq.sv).
     - powerlate bench (VDDL and a 1.088 V rail first, VDDA late), row
       late_analog_supply_hold. The logic bench's per-cycle check is not yet built
       (row logic_bench, pending).
   * - R4
     - lvlup and the VDDL sense of the power-on reset are contests between an hv NMOS
       driven from VDDL and an hv PMOS driven from VDDA. The worst pair (ss, -40 C, VDDA
       3.63 V, VDDL 1.08 V) is in no locked corner.
     - breaks the function at a legal supply pair
     - Both are sized for that pair and simulated at it.
     - lvlup, porsense and por benches at the slow corner with vdd = 3.63 and vddl = 1.08
       (rows lvlup_slow_pair, porsense_slow_pair and por_release_slow_pair)
   * - R5
     - por_startup has only a maximum, so a cell stuck at zero current that releases as
       soon as its pull-down conducts passes.
     - a broken start-up passes its own row
     - The first release is held at or above 2.4 V of VDDA, and the zero-current state of
       the cell holds reset (por_l is pulled up to VDDL unless the cell's pull-down
       conducts).
     - por bench, three ramps, every corner (row por_release_min)
   * - R6
     - The threshold budget summed to 6.7 mV and lacked the injection of the vaz switch.
     - margin
     - vaz is at least 200 fF with a half-size dummy switch, and the budget adds to 5.9 mV.
     - fall bench at every corner and in the mismatch run (rows fall_threshold and
       fall_threshold_mismatch)
   * - R7
     - The noise budget's root sum was wrong and had no line for the kT/C of the array.
     - margin
     - kT/C has its own line, and the unity-gain term is the OTA's noise in excess of it.
     - noise bench at 125 C, every corner (row trip_noise), which prints kT/C on its own
       line and calls its figure an estimate
   * - R8
     - The model's residual offset lacked injection, settling and leakage, which allowed a
       2.7 mV gap against the 2 mV agreement row.
     - misses model_agreement
     - The residual offset is to be measured on the autozeroed preamp and latch with their
       switches, on the array, over whole clocks, and the agreement run turns model noise
       off.
     - not yet built: model bench (row model_agreement, pending)
   * - R9
     - No CPU budget. A hysteresis run starting at 1.2 V needed about 260 clocks.
     - CI aim at risk
     - Ramps of 0.5 mV a clock only through windows, 5 mV a clock between them, and the
       threshold bench on the analog chain. A whole-circuit clock is timed at typical.
     - CI wall time and the timed clock, stated in the README
   * - C1
     - The hysteresis bench forced the control itself, so lvlup wired to RST_N instead of
       hyst_l (reversed hysteresis, endless reset cycling at 1.088 V) passed every row.
     - reversed hysteresis can ship
     - The hyst bench runs the whole circuit, with the sequencer's transistors driving the
       control: released first, ramped down until reset, then up.
     - hyst bench, every corner (row hysteresis); a planted fault with the control
       reversed is not yet built (pending)
   * - C2
     - A fast ramp just outside a 16 mV window could carry an out-of-limit threshold into
       the window and report it as a pass, for thresholds and hysteresis alike.
     - a wrong figure can pass
     - A threshold counts only when the strobe before it gave the other decision within
       0.5 mV of rail, or the measurement fails. Every slow window starts at least four
       clocks outside the allowed range.
     - tcltest case threshold-fast-ramp; fall and hyst benches
