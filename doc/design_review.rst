Design review
=============

The findings of the design review of the plan (R1 to R9), two cases from a second
reading of the plan and the specification (C1 and C2), one case from the power-on reset's
mismatch run (C3), the findings of the review of
the layout, model and logic sections (L1 to L5) and those of the review of the model
repair and the comparator layout (M1 to M5) and those of the review of the threshold set
(T1 to T3) are listed with the case that failed, its severity, the fix and the test or run
that covers it. The findings of the review of the analog macro (N1 to N4) concern a part
that is not built yet and have no test or run yet.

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
     - logic bench (row logic_bench), which checks hyst against RST_N at every clock and
       right after each power-on reset, and holds reset for 60 clocks after a power-on
       reset with the rail at 1.090 V; powerlate bench (VDDL and a 1.088 V rail first,
       VDDA late), row late_analog_supply_hold
   * - R4
     - lvlup and the VDDL sense of the power-on reset are contests between an hv NMOS
       driven from VDDL and an hv PMOS driven from VDDA. The worst pair (ss, -40 C, VDDA
       3.63 V, VDDL 1.08 V) is in no locked corner.
     - breaks the function at a legal supply pair
     - Both are sized for that pair and simulated at it.
     - lvlup, porsense and por benches at the slow corner with vdd = 3.63 and vddl = 1.08
       (rows lvlup_slow_pair, porsense_slow_pair and por_release_slow_pair), on the
       extracted cells; row slow_high_supply of signoff/lvlup.toml
   * - R5
     - por_startup has only a maximum, so a cell stuck at zero current that releases as
       soon as its pull-down conducts passes.
     - a broken start-up passes its own row
     - The first release is held at or above 2.4 V of VDDA, and the zero-current state of
       the cell holds reset (por_l is pulled up to VDDL unless the cell's pull-down
       conducts).
     - por bench, three ramps, every corner (row por_release_min), 2.571 to 2.813 V in CI;
       porstart bench, 40 mismatch samples a corner (row por_mismatch_level), 2.524 to
       2.739 V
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
     - The residual offset is measured on the analog chain (clock generator, extracted
       array, preamp and latch) over whole clocks, and the agreement run turns the model's
       noise off.
     - model bench, every corner (row model_agreement)
   * - R9
     - No CPU budget. A hysteresis run starting at 1.2 V needed about 260 clocks.
     - CI aim at risk
     - Ramps of 0.5 mV a clock only through windows, 5 mV a clock between them, and the
       threshold bench on the analog chain. The fall and level benches search each
       threshold in two passes, 2 mV a clock and then 0.5 mV a clock from 2.5 mV back. A
       whole-circuit clock is timed at typical.
     - CI wall time and the timed clock, stated in the README
   * - C1
     - The hysteresis bench forced the control itself, so lvlup wired to RST_N instead of
       hyst_l (reversed hysteresis, endless reset cycling at 1.088 V) passed every row.
     - reversed hysteresis can ship
     - The hyst bench runs the whole circuit, with the sequencer's transistors driving the
       control: released first, ramped down until reset, then up.
     - hyst bench, every corner (row hysteresis); the planted logic fault
       hyst_equals_rst_n (hyst driven equal to RST_N), caught by the logic bench
   * - C2
     - A fast ramp just outside a 16 mV window could carry an out-of-limit threshold into
       the window and report it as a pass, for thresholds and hysteresis alike.
     - a wrong figure can pass
     - A threshold counts only when the strobe before it gave the other decision within
       0.5 mV of rail, or the measurement fails. The hyst bench's slow window starts
       outside the allowed range. In a two-pass search the first pass's turn, 2 mV from the
       strobe before it, never counts, and the 0.5 mV pass starts five of its steps back
       from that turn.
     - tcltest cases threshold-fast-ramp and search-one-pass; fall, level and hyst benches
   * - C3
     - With mismatch, one sample in 40 never released at VDDA 2.97 V.
     - the monitor never takes over
     - Larger pair, degenerated mirror, 4% tap guard, mirror-gated gain stage.
     - porstart bench, 40 samples a corner (rows por_mismatch_release and
       por_mismatch_level)
   * - L1
     - The model would take its charge ratios from AC runs of the array alone (rail to top
       about 2.83) but the residual offset from a clocked run, where the input pair's
       Miller capacitance makes rail to top about 9.2, which leaves a 2.1 mV gap.
     - misses model_agreement
     - The residual offset is measured and kept in rail volts at the trip point and is
       referred with the ratio it was measured with.
     - model bench, every corner (row model_agreement), which prints the ratios, the
       residual in rail volts and the model's own threshold
   * - L2
     - Each column holds 5 rail and 9 reference units, so the trunks are 15 to 14, not 70
       to 126, and top-to-trunk coupling moves the threshold by about 5.6 mV per fF.
     - breaks the sampler's ratio row
     - Trunks run on Metal4 under the Metal5 bottom plates and drop to Metal3 under a VSS
       Metal5 strip and a VSS Metal4 strip at every row gap. The ratio bench prints the
       coupling from top to each group.
     - ratio bench on the extracted array, every corner (row ratio_error in
       signoff/sampler.toml)
   * - L3
     - A circuit fault that moves the model and the transistors alike keeps agree_mv near
       zero, and the model's gain had no effect with nothing added after it.
     - a wrong figure passes
     - A row of the project's own holds vfall_model_v to 1.072 to 1.088 V, and the model
       adds the latch's offset after the preamp gain.
     - model bench, every corner (row vfall_model); the planted circuit fault
       hyst_drive_inverted, which moves model and transistors alike to about 1.096 V
   * - L4
     - Whole-circuit clocks at 8 to 10 s, 30 fall runs and a fault aimed at the
       hysteresis row put CI at 51 to 61 minutes on 8 cores.
     - CI aim at risk
     - Faults are aimed at short benches: one circuit fault at the frontend bench (4 us),
       the other at the model bench, the layout fault at LVS, and the reversed-hysteresis
       case is a logic fault caught by the logic bench in about a second.
     - CI wall time in the README; faults in signoff/resaz.toml and signoff/sampler.toml
   * - L5
     - A false-trip rail 1 mV above a threshold read on the 0.5 mV ramp can lie only
       0.5 mV above the true one, so the false-reset count comes out about 100 times too
       high.
     - a wrong figure
     - The false-trip rail is set 1 mV above the model's threshold computed from its
       parameters, and the bench checks with noise off that the model turns within 10 uV
       of it.
     - make falsetrip, recorded in runs/falsetrip.txt; falsetrip bench, every corner
       (stretch row false_reset)
   * - M1
     - The model took its residual offset from the fall deck's analog chain on a ramp
       through the threshold and was then compared with the same fall deck, so the
       agreement (0.0012 mV at every corner) held by construction.
     - a wrong figure passes
     - Every parameter comes from block runs. The residual comes from a fixed-rail clocked
       run of clkgen, the extracted array, the preamp and the latch (benches/residual.sp),
       with the rail at the threshold of the AC ratios and 2 mV either side, as the top
       plate's change from the end of phase 1 to the strobe, referred to the rail by the
       slope of the same run. The fall deck runs only in the agreement bench.
     - model bench, every corner (row model_agreement); params bench, every corner (row
       vfall_model), which also catches the planted fault hyst_drive_inverted; tcltest
       cases compare-steps and rail-offset
   * - M2
     - CI took 51 minutes with only the sampler drawn: 447 whole-circuit clocks a corner at
       about 10 s, 513 analog-chain clocks a corner, the model and false-trip benches
       repeating the chain, and the model fault rerunning the model bench with its fall
       deck at three corners.
     - CI time at risk
     - The function, hyst, step and supply benches power up in 0.35 us, which releases
       RST_N at 10 us at every corner, and start their stimulus at 13 us instead of 24 us
       (11 us in the function, hyst and step benches since the threshold set). The hyst
       run ends when RST_N is released and the fall run when the sequencer's flop takes
       the low decision that ends its second pass, as both search in two passes with a
       0.5 mV second pass (R9). The model's parameters, vfall_model and the model fault
       come from the params bench, which makes only block runs, and the model bench alone
       runs the fall deck's circuit for the model.
     - README's table of runs, clocks and seconds for each bench (make benchtime), from
       the clean-clone CI run
   * - M3
     - In the latch, in carries about 100 fF and vaz 218 fF, so equal crossings of a moving
       net do not cancel, and 0.1 fF from a 3.3 V net leaves 1.8 mV between them, more than
       the latch's 1 mV decision row.
     - a good latch fails its own rows
     - The latch is drawn mirrored about one axis. in and vaz run as adjacent tracks to the
       pre-stage pair under a VSS Metal4 sheet that also separates them from the vaz
       capacitor's plate, and sample and p1eb reach the switch and its dummy as an adjacent
       pair under a VSS line. The largest extracted coupling from a net that moves after p1e
       falls to in or vaz, the switch's and dummy's own gates aside, is 0.0033 fF (p1ed to
       vaz). The latch bench prints its offset, vaz less in at the turn, from a staircase
       that rises and then falls through the sampled level.
     - row decision of signoff/latch.toml (1 mV of either sign, decision within 30 ns) and
       rows latch_decision, latch_delay and latch_pedestal of signoff/resaz.toml on the
       extracted latch, every corner; figure latch_offset_mv of the latch bench
   * - M4
     - Nothing measures the 0.1 fF budget of clock coupling onto top. The 1.0 mV injection
       row admits 0.36 to 0.55 fF from a clock net, and inside the sampler c(hs) less c(hc)
       moves the falling threshold and the hysteresis by 2.4 mV per fF.
     - a wrong figure passes
     - The preamp is drawn with top between VSS shields, and p1e and p1eb reach the switch
       and its dummy as an adjacent Metal2 pair that never crosses top. The switch's top
       strip runs on past its gate so that the extracted p1e and p1eb couplings onto top
       are equal. The injection bench holds top and drives p1e and p1eb alone with both
       switches off, and prints each one's charge on top referred to the rail as q/C_R
       and their sum. The ratio bench prints the same for p1, p2, hs and hc from the
       extracted array, and the hysteresis shift from c(hs) less c(hc).
     - row clock_coupling of signoff/resaz.toml on the extracted preamp, every corner
       (within 0.24 mV); row injection of signoff/preamp.toml on capacitors standing in
       for the array, and its planted fault p1e_beside_top; the ratio bench's figures
       p1_mv, p2_mv, hs_mv, hc_mv, drive_coupling_mv and hyst_shift_mv
   * - M5
     - p1e rises after p1 by the strobe delay, the lead and the gap, so the autozero window
       is shorter than the 400 ns over which settle_taus was counted at the crossings
       (387.9 ns hot at low supply, 394.1 ns fast with wcs passives).
     - a wrong figure passes (margin)
     - The clkgen bench prints the p1e high time, and the pm bench runs two clocks of its
       own copy of clkgen with the clkgen bench's phase loads (benches/clkgen_loads.spice)
       and counts settle_taus in the p1e high time it measures at the same corner.
     - pm bench on the extracted clkgen, every corner (row preamp_settling); make crossings
       (runs/crossings.txt, commit 592fe7d), where fast with wcs passives is the least at
       9.12 over a p1e high time of 384.1 ns
   * - T1
     - The planted fault that parks group A while thr[0] is low puts the threshold at code
       00 at 1.020 V, below the whole fall window, so the fall bench ends with no
       falling threshold and signoff records an error, which is no catch. A level run at
       code 01 ends the same way.
     - sign-off fails on a good design
     - The clkgen bench steps thr through the four codes as it steps hyst, checks each
       group's drives in both phases and that a change waits for the next rising p1, and
       prints park_ok. The fault is aimed at that row.
     - row park_ok of signoff/resaz.toml, every corner, and its planted fault
       group_a_park_inverted (park_ok 0 at every corner)
   * - T2
     - A hysteresis row that read only the rising threshold had to subtract the nominal
       level, since benches share no results. A good circuit whose falling threshold lies
       5.5 mV low at code 11 would then fail it.
     - a good circuit fails its row
     - One chain run a code and corner finds the falling threshold with hysteresis
       released, then holds hysteresis on and finds the rising threshold, and prints
       vfall_v, vrise_v and hyst_mv from that one run.
     - level bench at codes 01, 10 and 11, every corner (rows level_threshold and
       level_hysteresis, each run at thr = 1, 2 and 3), and at code 11 in the mismatch run
       (row level_mismatch)
   * - T3
     - Separate fall and rise runs and a mode-change bench with its own power-up added 8 to
       10 minutes of CI.
     - CI time at risk
     - Both level rows read one run, whose rising search starts 8 mV above the falling
       threshold, less than the least hysteresis the row admits, and which searches each
       threshold in two passes. The code change rides on
       the step bench after its rail step, and the step bench takes the first fall of
       RST_N after each step.
     - step bench, every corner (rows reset_delay, level_change_released and
       level_change); the README's bench-time table and CI time
