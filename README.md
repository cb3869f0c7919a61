# Resaz

Resaz is an autozeroed switched-capacitor brown-out monitor for the 1.2 V core rail of a
power-management chip on IHP SG13G2. It asserts an active-low reset (RST_N) when the rail
falls through 1.080 V and releases it above 1.0957 V. The rail and a 0.600 V reference are
sampled on the bottom plates of one 14 by 14 cap_cmim array, so the threshold is 126/70 of
the reference and is set by a capacitor ratio. The preamplifier is autozeroed every clock,
so its offset and low-frequency noise never reach the threshold, and no divider draws static
current from the rail.

```
  VDDA 2.97 to 3.63 V (sg13_hv MOS, cap_cmim)                VDDL 1.08 to 1.32 V (sg13g2_stdcell)

  CLK ──► clkgen ── p1 p1e p1eb p2 hs hc strobe
            ▲ hyst, retimed on p1 rise
  VCORE ─1Ω─► sampler (14x14 cap_cmim, dummy ring) ── top
  VREF ─────►    │
  IBIAS ───► preamp (5T OTA, V+ = VREF, autozero switch) ── out
                 │
              latch (stored reference, StrongARM, SR hold) ── dec ──► xdown ── dec_l ──┐
  clkgen ck ──────────────────────────────────────────────────────► xdown ── clk_l ──┤
  por (bandgap-referenced, Schmitt, VDDL sense) ── hv NMOS pull-down ─────── por_l ──┤
                                                                                     ▼
  clkgen ◄── hyst ◄── lvlup ◄─────────────────────────────────────────── hyst_l ◄── seq ──► RST_N
```

## Results

Every figure in this table comes from one run of `.ci/run` (`make test`: `signoff run` on
signoff/clkgen.toml, latch.toml, lvlup.toml, por.toml, preamp.toml, resaz.toml,
sampler.toml and xdown.toml) on a clean clone of commit 32fa816 with an empty HOME, on 8
cores. All eight configurations ended in SIGNOFF PASS. All seven analog blocks (clkgen,
sampler, preamp, latch, por, xdown and lvlup) are simulated from their extracted layouts
(capacitance only) in every bench that holds them, and the sequencer from the kit's
standard-cell netlists, with transistors. The nets between blocks carry estimated wire
loads.
model_agreement compares the real-number model, whose parameters come from block runs alone,
with those transistors, and the logic and flow rows judge the sequencer's RTL and its routed
layout. The specification's mismatch row has 8 fixed-seed samples at each corner. Every row
is at threshold code 00. The table is the specification's rows as `make table
TABLE_ROWS=signoff/resaz.limits.toml` prints them from that run (worst of corners by
tcl/measure.tcl, and the span at each corner), with the project's own power-on reset rows of
signoff/resaz.toml after por_startup and the extracted sampler's ratio rows of
signoff/sampler.toml, one a code. por_release_min holds the first release on every ramp at
or above 2.4 V, and the two mismatch rows come from the porstart bench, 40 fixed-seed
samples at each corner with VDDA ramped in 100 us to 2.97 V and held to 500 us.

| row | limit | worst | at | tt | slow | fast |
|---|---|---|---|---|---|---|
| function_tt | at least 1 | 1 | tt | 1 |  |  |
| function | at least 1 | 1 | tt | 1 | 1 | 1 |
| fall_threshold (V) | 1.072 to 1.088 | 1.0795 | tt | 1.0795 | 1.08 | 1.0795 |
| fall_threshold_mismatch (V) | 1.072 to 1.088 | 1.079 | fast sample 7 | 1.0795 to 1.0805 | 1.0795 to 1.081 | 1.079 to 1.0805 |
| hysteresis (mV) | 10 to 20 | 16.438 | fast | 15.938 | 16.437 | 16.438 |
| trip_noise (uV rms) | at most 300 | 224 | fast temp=125 | 211.8 | 201.4 | 224 |
| reset_delay (us) | at most 5 | 2.8047 | slow | 2.8043 | 2.8047 | 2.8041 |
| powerup_hold (V) | at least 1.0957 | 1.188 | fast tramp=100u | 1.1881 to 1.2 | 1.1881 to 1.2 | 1.188 to 1.2 |
| preamp_pm (deg) | at least 60 | 87.049 | tt | 87.049 | 87.488 | 88.153 |
| supply_current (uA) | at most 60 | 26.14 | tt | 26.14 |  |  |
| por_startup (V) | at most 2.97 | 2.8125 | fast tramp=10u | 2.5778 to 2.683 | 2.5712 to 2.597 | 2.5816 to 2.8125 |
| por_release_min (V), own | at least 2.4 | 2.5712 | slow tramp=1m | 2.5778 to 2.683 | 2.5712 to 2.597 | 2.5816 to 2.8125 |
| por_mismatch_release, own | at least 1 | 1 | tt vdd=2.97 sample 1 | 1 | 1 | 1 |
| por_mismatch_level (V), own | 2.4 to 2.97 | 2.5243 | slow vdd=2.97 sample 20 | 2.5368 to 2.6857 | 2.5243 to 2.6565 | 2.5394 to 2.7391 |
| model_agreement (mV) | at most 2 | 0.4983 | tt | 0.4983 | 0.0018 | 0.4983 |
| logic_bench | at most 0 | 0 | tt | 0 |  |  |
| logic_reset | at most 0 | 0 | tt | 0 |  |  |
| flow_setup_slack (ns) | at least 0 | 19.356 | tt | 19.356 |  |  |
| flow_hold_slack (ns) | at least 0 | 0.12244 | tt | 0.12244 |  |  |
| flow_violations | at most 0 | 0 | tt | 0 |  |  |
| fall_threshold_4mv (V), stretch | 1.076 to 1.084 | 1.0795 | tt | 1.0795 | 1.08 | 1.0795 |
| false_reset, stretch | at most 0 | 0 | tt | 0 | 0 | 0 |
| ratio_error (mV) | -1.0 to 1.0 | 0.0022 | fast | 0.002 | 0.0018 | 0.0022 |
| ratio_error_01 (mV) | -1.0 to 1.0 | -0.0125 | fast | -0.0114 | -0.0104 | -0.0125 |
| ratio_error_10 (mV) | -1.0 to 1.0 | 0.0026 | fast | 0.0022 | 0.0021 | 0.0026 |
| ratio_error_11 (mV) | -1.0 to 1.0 | -0.0121 | fast | -0.0111 | -0.0101 | -0.0121 |

The logic and flow rows run once, with no corner: the flow times its own slow and fast
libraries. The model's own falling threshold (row vfall_model, params bench) is 1.0793 to
1.0796 V, and the transistors turn at the 1.07955 V step of the agreement ramp (0.5 mV a
clock from 1.0885 V) at every corner. On that ramp the model turns at the same step at slow
and one 0.5 mV step later at tt and fast, where its threshold (1.07946 and 1.07933 V) lies
just below the step, so agree_mv is 0.0018 to 0.4983 mV. With RST_N read instead of the
decision, the thresholds lag by the counts (rst_fall_v 1.0786 to 1.0791 V, rst_rise_v 1.0995
to 1.1000 V). The project's own rows are all met in the same run and are listed in
signoff/resaz.toml; `make table` prints them all. Among them, clock_coupling (the p1e and
p1eb charge onto top through the extracted preamp, referred to the rail) is -0.041 to -0.018
mV against 0.24 mV, latch_pedestal on the extracted latch is -0.055 to 0.090 mV, and
preamp_settling, counted in the p1e high time of the extracted clkgen, is 11.33 to 15.00
against 9. The block configurations' own rows read: the preamp's injection 0.013 to 0.018
mV, the latch's decision 2.55 to 2.96 ns, clkgen's smaller gap 33.77 to 36.11 ns, the por's
first release 2.571 to 2.813 V, the crossing delay 0.40 to 0.56 ns, and lvlup switches at
the slow high-supply pair. All six planted faults were caught, and the seven drawn blocks
passed DRC, LVS and extraction. The pending list is empty.

The threshold set's rows are the project's own (signoff/resaz.toml), from the same run.
level_threshold and level_hysteresis come from one level run a code and corner at codes 01,
10 and 11 (thr = 1, 2 and 3), level_mismatch from the same bench at code 11 in the mismatch
run, 8 samples at tt, and the code change from the step bench with the rail at 1.0 V; the
datasheet gives the thresholds of every code:

| row | limit | worst | at | tt | slow | fast |
|---|---|---|---|---|---|---|
| park_ok | at least 1 | 1 | tt | 1 | 1 | 1 |
| level_threshold (mV) | -8 to 8 | -0.547 | tt thr=1 | -0.547 to -0.545 | -0.047 to -0.046 | -0.547 to -0.545 |
| level_hysteresis (mV) | 10 to 20 | 13.486 | slow thr=3 | 13.987 to 15.484 | 13.486 to 15.484 | 13.486 to 15.484 |
| level_mismatch (mV) | -8 to 8 | -0.545 | tt thr=3 sample 3 | -0.545 to 0.455 |  |  |
| level_change_released (V) | at least 0.9 | 1.08 | slow | 1.2 | 1.08 | 1.32 |
| level_change (us) | at most 5 | 2.7547 | slow | 2.7543 | 2.7547 | 2.7541 |

level_threshold is the falling threshold less its level (1.020, 0.960 or 0.900 V), and
level_change_released reads RST_N, which sits at VDDL once released.

The falling threshold on the schematic and on the extracted netlists:

| netlist | tt | slow | fast |
|---|---|---|---|
| every block a schematic (fall, `--schematic`, commit 6c8a740, whose chain schematics are today's) | 1.079453 | 1.079453 | 1.079453 |
| sampler, preamp and latch extracted (CI run of 6c8a740) | 1.079453 | 1.079953 | 1.079453 |
| every analog block extracted (CI run above) | 1.079453 | 1.079953 | 1.079453 |

Each row reads the fall bench's 0.5 mV second pass. At slow the extracted chain turns one
step earlier than the schematic, a shift of one step and no more than 0.5 mV, and at tt and
fast both turn at the same step. Drawing clkgen and the crossings moved no threshold by a
step.

### Bench time

The runs of that CI run, as `make benchtime` reads them from its run folders: the number of
runs of each bench over the corners, samples and ramps, the clocks (microseconds simulated)
of one run, the seconds of all its runs together, each on one thread, and the seconds a clock.
Command benches (block runs, Icarus, the flow) and decks whose stop time is an expression of
their ramp give no clocks. A fault's runs are those of its rerun on the patched copy.

| bench | runs | clocks a run | seconds | seconds a clock |
|---|---|---|---|---|
| fault az_dummy_phase (frontend) | 3 | 4 | 12 | 1.0 |
| fault group_a_park_inverted (clkgen) | 3 | 7 | 81 | 3.9 |
| fault hyst_drive_inverted (params) | 3 |  | 594 |  |
| fault hyst_equals_rst_n (logic) | 1 |  | 1 |  |
| clkgen | 3 | 7 | 106 | 5.0 |
| fall | 27 | 12 to 15 | 2662 | 7.3 |
| falsetrip | 3 |  | 277 |  |
| flow | 1 |  | 58 |  |
| frontend | 3 | 4 | 15 | 1.2 |
| function | 3 | 31 | 2657 | 28.6 |
| hyst | 3 | 38 to 43 | 3551 | 28.9 |
| injection | 3 | 4 | 33 | 2.8 |
| latch | 4 | 17 | 238 | 3.5 |
| level | 17 | 21 to 26 | 2511 | 6.4 |
| logic | 1 |  | 0 |  |
| lvlup | 4 | 2 | 3 | 0.4 |
| model | 3 |  | 749 |  |
| noise | 3 |  | 3 |  |
| params | 3 |  | 261 |  |
| pm | 3 | 2 | 63 | 10.5 |
| por | 12 |  | 156 |  |
| porsense | 4 |  | 80 |  |
| porstart | 120 |  | 1582 |  |
| powerlate | 3 | 50 | 2339 | 15.6 |
| powerup | 6 | 18 to 100 | 6362 | 17.9 |
| settle | 3 | 2 | 2 | 0.3 |
| step | 3 | 29 | 2571 | 29.6 |
| supply | 1 | 19 | 475 | 25.0 |
| xdown | 3 | 1 | 2 | 0.7 |

CI took 4230 s. Of that, signoff reports 3440 s for the spec rows of signoff/resaz.toml and
396 s for its faults, and the rest went to the seven block configurations, the tcltest suite
and the layout rule measurement. The spec runs add up to 27,444 s on one thread each, so on
8 cores the spec rows are set by that sum. The three power-up runs with the 100 us ramp took
1540 to 1804 s each. A whole-circuit clock cost about 29 s at the three corners and an
analog-chain clock about 7 s. The machine ran slower than for the CI run of ab0674e
(2442 s), since the fall bench, which holds no power-on reset, took 7.3 s a clock against 4.9 s
there. The rest of the rise in the whole-circuit clock, from about 14 s to 29 s, comes from
the drawn power-on reset. Its extraction holds 5,726 capacitors against 3,686 for the cell
of ab0674e, nearly all of them on the joints of the resistor segments, to the tracks above
and to the neighbouring segments. Simulated alone at tt on the 100 us power-up ramp (outside
CI), it took 30 s against 15 s. The time-outs of the function, step, powerup and powerlate
benches are 30, 30, 60 and 30 minutes, about twice their slowest runs here.

Stock ngspice 45 stops every whole-chain transient with "timestep too small". Every
simulation therefore runs with sim/osdi_guard.c preloaded, which mends how ngspice retries a
failed Newton step on the PSP103 models. A run in which the guard changed an accepted point
stops with the node and the time and fails (see doc/failures.rst and "Simulating Resaz"
below).

## Operation

The clock is 1 MHz. While CLK is high (phase 1) the reference units sit at VREF and the
rail and hysteresis units at VSS, and the OTA is closed in unity gain, so the top plate
stores VREF plus the OTA's offset and the latch stores the OTA output on vaz. The early
phase p1e opens the autozero switches at least 10 ns before the bottom-plate switches
open. While CLK is low (phase 2) the reference units go to VSS and the rail units to VCORE,
so the top plate moves by (C_R VCORE - C_F VREF)/C_T and the OTA amplifies the move. The
strobe fires when CLK rises, at least 30 ns before p2 opens. A rail above the threshold
gives dec = 1, and the SR latch holds it through the next strobe.

The sequencer samples dec_l on the falling edge of CLK. Two consecutive low decisions
assert RST_N, eight consecutive high decisions release it, and hyst_l is the complement of
RST_N. With hysteresis on, the hysteresis unit stays at VSS in phase 2, so 69 rail units
set a rising threshold of 126/69 of VREF. The power-on reset puts the sequencer in its
asserted state asynchronously and its release is synchronised to the clock.

The threshold code thr_l[1:0] parks reference units. Group A (7 units) is parked by thr[0]
and group B (14 units) by thr[1], and a parked group sits at VREF in both phases, so it
moves no charge and only adds to C_T, which stays 196 units. The active reference units are
126, 119, 112 and 105, which set falling thresholds of 1.080, 1.020, 0.960 and 0.900 V, and
hysteresis keeps each rising threshold at 70/69 of its falling one. Two lvlup cells bring the
code to clkgen, which retimes it on the rise of p1 with hyst, so a change reaches the
decision after next and never disturbs a compare. A group is on VREF while p1 is high or it
is parked, and on VSS while p2 is high and it is not. The sequencer is unchanged. Raising the
threshold above the rail asserts RST_N after two low decisions, and lowering it below a rail
that holds reset releases RST_N after eight high ones. The code is 00 at the chip register's
reset.

| cell | ports | contents |
|---|---|---|
| clkgen | VDDA VSS clk hyst thr0 thr1 p1 p1e p1eb p2 hs hc aref avss bref bvss strobe ck ckb | non-overlapping two-phase generator, early phase, strobe, flops on p1 rise for hysteresis and the code, drives of the hysteresis unit and both groups |
| sampler | VSS vcore vref top p1 p2 hs hc aref avss bref bvss | 196 cap_cmim units of 20 fF (69 rail, 1 hysteresis, 126 reference of which groups A of 7 and B of 14) in common centroid, dummy ring, hv NMOS bottom-plate switches |
| preamp | VDDA VSS ibias vref top out p1e p1eb | bias mirror, 5T OTA with a PMOS pair and 14 uA tail, autozero switch and dummy |
| latch | VDDA VSS in p1e p1eb strobe dec decb | vaz hold on 218 fF with dummy, static pre-stage, StrongARM, SR latch |
| por | VDDA VDDL VSS por_l | bandgap-referenced VDDA detector with hysteresis, VDDL sense, hv NMOS pull-down against a weak pull-up to VDDL |
| xdown | VDDA VDDL VSS a ab y | hv NMOS pull-downs into cross-coupled lv PMOS, no static current |
| lvlup | VDDA VDDL VSS a y | lv inverter, hv NMOS pull-downs into cross-coupled hv PMOS, one each for hyst_l, thr_l0 and thr_l1 |
| seq | VDDL VSS clk dec por rst_n hyst | rtl/seq.sv synthesised by Yosys to sg13g2_stdcell (21 cells) |

Junction areas and perimeters of the MOS devices are left at zero in the cells, in which
case the kit's model computes them from the width and the finger count. Every analog block
is simulated from its extracted layout (capacitance only) in every bench that holds it, and
the sequencer from the kit's standard-cell netlists. The only estimated loads left are the
wires between blocks (the kit's cparasitic in cells/resaz.spice and the chain decks), which
stay until the blocks are placed in one macro.

## Sampler layout

layout/sampler.py draws the sampler with the kit's PCells into build/gds/sampler.gds,
reading the unit map from cells/sampler.spice, so that schematic and layout share one
placement. The units are 3.6 um cap_cmim on a 5.6 um pitch, 16 by 16 with the outer ring as
dummies on VSS. The top plate is strapped on TopMetal1 along every row and column and leaves
on TopMetal2 on one side. Each group's bottom plates drop to Metal4 trunks under the plates,
which pass each row gap on Metal3 beneath a VSS Metal5 strip and a VSS Metal4 strip, so no
trunk sees the top plate. Group B of the threshold set is the unit of residue 5 in every
row, one in each column, point-symmetric about the centre, and group A is the unit beside
the centre and three point-symmetric pairs. cells/sampler.tcl checks that the rail and
hysteresis units and group B are centred, and that every code's active reference units lie
within half a pitch of moment of the centre. The ten switches sit in one row below the
array inside a ptap ring, and the gates of the group switches leave on Metal3 below it. The
block is 96.75 by 111.15 um (10,754 um2).

![sampler layout](doc/sampler_layout.png)

signoff/sampler.toml checks it with the kit's KLayout DRC, matches it against the schematic
by LVS, extracts it and runs the ratio bench on the extracted array at each corner. The
bench drives each group's bottom plates through their own switches in AC runs and prints
the threshold that the extracted charge ratio sets for each code, with the parked groups
held on their VSS switch, its error against 126/70, 119/70, 112/70 or 105/70 of VREF, and
the capacitance from top to each group outside the units. That capacitance is 0.542 fF a
unit, the unit's own plate and strap fringe, in the proportion of the unit counts, and
0.546 fF a unit in group A, which moves codes 01 and 11 by -0.011 mV.
`make rules` measures LU.b and the wide-metal spacing rules of Metal1 to Metal5 and
TopMetal2 on the GDS with layout/rules.py, and `make plots` draws the PNG above with the
datasheet's other plots.

## Comparator layout

layout/preamp.py and layout/latch.py draw the preamp and the latch with the kit's PCells
into build/gds, each wire drawn by the script. What the seven layout scripts share (layers,
cuts, labelled ports, tie strips, rings, Metal1 stubs, vias and Metal2 tracks) is in
layout/common.py.

The preamp is 58.8 by 35.6 um (2,093 um2). Its input pair is one row of 34 fingers of 10 um,
the 32 active ones in the order ABBA around shared drains and a dummy at each end, in an
n-well of its own on tail. The mirror loads sit below it in the same order with end dummies,
and the tail and bias PMOS in the VDDA well. The autozero switch and its dummy sit above the
gate end of the pair, so top is about 2 um of Metal2 between VSS lines from the switch to
the pair's gate bus, and it leaves for its port on Metal3 between VSS lines over a VSS
Metal2 plate. p1e and p1eb arrive as an adjacent Metal2 pair and never cross top. The dummy
faces top on both sides, so the switch's top strip runs 0.35 um past its gate to give p1e
the same coupling onto top as p1eb (0.206 and 0.187 fF with the devices' overlaps, tt).
The pair's gate bus runs on Metal1 over the pair's own well, which sits at tail, since the
gate contacts leave no room for VSS beneath it.

![preamp layout](doc/preamp_layout.png)

The latch is 35.2 by 45.9 um (1,616 um2), mirrored about its vertical axis: the pre-stage
pair and its diode loads and 100 fF capacitors, the StrongARM and its cross-coupled pairs,
the isolating inverters and the hold latch. in and vaz run as adjacent tracks to the
pre-stage pair, whose own well sits on ptail, and the 218 fF vaz capacitor lies over the
switch, its dummy and the pair with a VSS Metal4 sheet between its plate and the circuit.
sample and p1eb reach the switch and its dummy as an adjacent pair under a VSS line. Every
net that crosses the axis under the StrongARM has its partner on the next track. The largest
extracted coupling from a net that moves after p1e falls to in or vaz, the switch's and
dummy's own gates aside, is 0.0033 fF. The dummy's vaz strips run 0.52 um beside its gate
contact, which sets the vaz pedestal of the extracted latch near zero (see
doc/failures.rst).

![latch layout](doc/latch_layout.png)

signoff/preamp.toml and signoff/latch.toml check each block with the kit's DRC, LVS against
its schematic and extraction, and hold one row on the block alone at each corner. The
preamp's row is the top-plate injection at the rail within 1.0 mV, on a bench
(benches/injection.sp) in which cap_cmim stand-ins for the rail, hysteresis and reference
units have their bottom plates stepped as the phases step them. The latch's row is a correct
decision within 30 ns for 1 mV of either sign at its input. `make rules` measures LU.b and
the wide-metal spacing rules on every GDS file.

The injection bench also holds top and drives p1e and p1eb alone with both switches off, and
prints the charge each puts on top referred to the rail as q/C_R (C_R = 1.4 pF) and their
sum, which row clock_coupling of signoff/resaz.toml holds within 0.24 mV. The ratio bench of
the sampler prints the same for p1, p2, hs and hc from the extracted array's capacitors, and
the hysteresis shift that c(hs) less c(hc) gives. The extraction gives no capacitor between
top and any of those four nets. The latch bench prints its offset, vaz less in at the turn,
from a staircase of 0.6 mV steps that rises and then falls through the sampled level, so it
is known to about 0.3 mV.

## Clock generator, power-on reset and crossings layout

layout/clkgen.py draws clkgen (46.4 by 62.6 um) as four stripes, each an NMOS row and a
PMOS row about a Metal2 channel, whose tracks the script assigns from the pins so that an
NMOS stub and a PMOS stub never meet, and whose device table is checked against
cells/clkgen.spice. The delay and gap capacitors lie over or beside their own starved
inverters, which keeps delay, hold1 and hold2 near 5 fF of wire, since that wire widens the
gaps and shortens the autozero window. The phase and switch drives leave on the top edge at
the spacing of the sampler's gate ports, and p1e and p1eb leave as an adjacent pair.

![clkgen layout](doc/clkgen_layout.png)

layout/por.py draws the power-on reset (314.4 by 32.9 um). Its rhigh resistors are folded
into equal segments, with xra and xrb, xrtop and xrbot, and the two mirror source resistors
each interleaved, the nine PNP units form a 3 x 3 block around the unit device, and the
four capacitors are cap_cmim. The input pair is drawn as two halves a side in b-a-a-b
order. The devices are grouped by function so that cmp, gain and pbias stay short,
because their wiring delays the release on a fast ramp and the reassertion on a fast fall.
The resistor bank sets the cell's length. layout/xdown.py and layout/lvlup.py draw the two
crossings (7.9 by 10.8 um and 19.1 by 14.1 um), each with its lv PMOS in a VDDL well of its
own, spaced from the VDDA wells by the kit's rule for wells on different nets.

![por layout](doc/por_layout.png)

signoff/clkgen.toml, por.toml, xdown.toml and lvlup.toml check each block with DRC, LVS
and extraction, and hold one row on the block alone: the smaller non-overlap gap at least
15 ns, the first release of the power-on reset between 2.4 and 2.9 V of VDDA on each ramp,
the crossing delay at most 20 ns, and lvlup switching at ss, -40 C with VDDA at 3.63 V and
VDDL at 1.08 V. The datasheet compares each block's figures on its schematic and its
extraction.

## Benches

Every bench is a plain ngspice deck in benches/, and the figures that a deck can't print
itself come from its Tcl post script. Supplies come from {vdd} and {vddl}, VCORE is driven
through 1 ohm, VREF is 0.600 V through 1 kohm, IBIAS is 1 uA fed from VDDA with 50 Mohm in
parallel, CLK swings from 0 to VDDA with 5 ns edges through 1 kohm, and RST_N loads an
sg13g2_buf_1 input. In the function, hyst, step and supply benches the supplies ramp up in
0.35 us, and VREF and IBIAS rise with VDDA and are held from VDDA = 1.2 V on, as a bandgap
holds them. RST_N is then released at 10 us at every corner, and the rail's stimulus starts
at 11 us in the hyst bench, at 12 us in the function and step benches and at 13 us in the
supply bench, which leaves a clock of margin for a slower power-on reset. A 0.2 us ramp
makes the guard clamp an accepted point at the fast corner. The powerup and powerlate
benches ramp their supplies as the table gives.

Thresholds are read at the strobe of the first decision of the new sign, and a threshold
counts only if the strobe before it gave the other decision within 0.5 mV of rail. The fall
level and hyst runs search each threshold in two passes. A first pass at 2 mV a clock runs
until the first decision of the new sign (ngspice's stop, on the sequencer's flop in the
fall and level runs and on the decision itself in the hyst run), and a second pass starts
again 2.5 mV back from that strobe and moves 0.5 mV a clock, which gives the threshold. In
the hyst run the sequencer counts the first pass's decision once and then the other sign, so
RST_N moves only in a second pass. The falling first passes start 8.5 mV outside the allowed
range. After the falling threshold the hyst and level runs go on in the same run: with
hysteresis held, the rail holds for a clock, while the control reaches the hysteresis unit
at the next rise of p1, and rises 8 mV in a clock, less than the 10 mV least hysteresis,
before the rising first pass. The fall and level runs end with the decision that ends their
last pass, the hyst run when RST_N is released, the step run 0.3 us after RST_N falls past
its second step, and the powerup run one clock after RST_N is first released. A run in
which that never happens runs out its ramp and fails.

| bench | circuit | figures |
|---|---|---|
| function | whole circuit, rail 1.2 V down to 1.04 V from 12 us and back, 40 mV a clock | ok, and a table of every decision and RST_N |
| fall | analog chain and crossings, hysteresis released, first pass from 1.0885 V at 4.6 us toward 1.0715 V | vfall_v |
| level | analog chain and crossings at codes 01, 10 and 11 (thr), first pass from 8.5 mV above the level at 4.6 us toward 8.5 mV below it, then hysteresis held and a rising first pass toward 28 mV above the level | vfall_v, vrise_v, hyst_mv, vfall_error_mv |
| hyst | whole circuit, first pass from 1.0885 V at 12 us toward 1.0715 V, then a rising first pass toward 1.110 V from 8 mV above the rail at which RST_N fell | vfall_v, vrise_v, hyst_mv, rst_fall_v, rst_rise_v |
| step | whole circuit, rail from 1.2 to 1.0 V in 1 us at 12.2 us; code 11 at 16.25 us and 00 at 26.25 us | delay_us, level_released, level_delay_us |
| powerup | whole circuit, VDDA, VDDL and VCORE ramp together in 10 us and 100 us | release_rail_v |
| powerlate | whole circuit, VDDL and a 1.088 V rail first, VDDA 20 us later | late_rst_max_v |
| supply | whole circuit, six whole clocks from 13 us with reset released | idd_ua |
| noise | command: .noise of the preamp plus the computed kT/C of the array (an estimate) | trip_noise_uv, ktc_uv |
| pm | preamp in the autozero loop on the array with the latch as load, and two clocks of clkgen with its phase loads | pm_deg, ugf_hz, p1e_high_ns, settle_taus, az_ron_ohm |
| por, porsense | power-on reset alone, VDDA ramp in 10 us, 100 us and 1 ms; VDDL ramp | release_vdda_v, por_hyst_mv, sense_ok |
| porstart | power-on reset alone with the sequencer's two por inverters, VDDA and VDDL ramped together in 100 us and held to 500 us, in the mismatch run | release_vdda_v, released |
| clkgen, latch, frontend, settle, xdown, lvlup | one block each | the block's own budget; the latch also latch_offset_mv |
| injection | preamp on cap_cmim stand-ins for the array (signoff/preamp.toml and resaz.toml) | inj_mv; p1e_mv, p1eb_mv, coupling_mv |
| ratio | command: AC runs of the extracted sampler alone (signoff/sampler.toml) | ratio_err_mv and ratio_err_01_mv to ratio_err_11_mv, threshold_v, top_rail_ff, top_hyst_ff, top_ref_ff, top_a_ff, top_b_ff, drive_coupling_mv, hyst_shift_mv |
| model, falsetrip | command: block runs, the real-number model in Icarus, and the fall deck's circuit on one 0.5 mV a clock ramp (see Model) | vfall_model_v, agree_mv; false_resets |
| logic, flow | command: the sequencer's bench and reset test; its OpenROAD flow (see Sequencer) | failures, reset_unknowns; setup_slack_ns, hold_slack_ns, route_violations |

The pm bench counts settle_taus, the unity-gain time constants of the autozero loop, in the
p1e high time of its own run of clkgen at the same corner, since no bench reads another's
results. clkgen and its phase loads are written once, in benches/clkgen_loads.spice, for
the clkgen and pm benches.

`make crossings` runs each block's shortest bench once at the corners where the
specification's ranges cross, from benches/crossings.toml, which includes the project's
configuration and adds the corners (ss at -40 C with VDDA 3.63 V and VDDL 1.08 V; ff at 125
C with VDDA 2.97 V and VDDL 1.08 V; ss MOS with bcs passives; ff MOS with wcs passives), and
writes runs/crossings.txt. Slow and cold at VDDA 2.97 V is the locked slow corner. CI does
not run it. Its last record, of commit 592fe7d with every analog block extracted, met every
row of those benches, and the power-on reset there releases at 2.546 to 2.805 V and
reasserts on a 10 us fall at 1.62 to 1.91 V. The least margins there are preamp_settling at
fast with wcs passives (9.12 against 9) and the clock current at the same crossing (7.53 uA
against 8 uA). A run at commit 2c7d09d missed preamp_settling at that crossing (8.90), which
the 14-unit tail mended, and a run with the first drawn por missed porsense at ff, 125 C
with VDDA 2.97 V, which 1.3 bias currents on xref mended (see doc/failures.rst).

Six planted faults, each a patch in tests/faults/ that `signoff run` applies to a copy,
show that a slip is caught:

| fault | slip | caught by |
|---|---|---|
| az_dummy_phase | the autozero dummy's gate on p1e instead of p1eb, in the schematic and the layout alike, so LVS matches | row frontend_injection |
| hyst_drive_inverted | clkgen's hysteresis switch drives take the retiming flop's outputs the wrong way round, so hysteresis is reversed | row vfall_model (the params bench's block runs move the model's own threshold to about 1.095 V) |
| hyst_equals_rst_n | the sequencer drives hyst equal to RST_N | row logic_bench |
| group_a_park_inverted | clkgen's group A drives take the code flop's outputs the wrong way round, so A is parked while thr[0] is low | row park_ok |
| rail_unit_on_reference_trunk | a rail unit's bottom plate also joined to the reference trunk in layout/sampler.py | LVS of signoff/sampler.toml |
| p1e_beside_top | p1e run for about 30 um on Metal1 beside top's gate bus without p1eb in layout/preamp.py, with no connection changed, so LVS passes | row injection of signoff/preamp.toml |

## Model

model/resaz_model.sv is a real-number model of the monitor. Its front end holds the
sampler, preamp and latch as one equation evaluated at each strobe,

    dec = G ((C_R VCORE - C_F VREF)/C_T + (C_R/C_T) (V_res + V_n)) + V_latch > 0

with C_R the 70 rail units, or 69 while the hysteresis unit is held, C_F the active
reference units of the code applied (126, 119, 112 or 105), V_res the residual
offset and V_n a seeded Gaussian sample of the trip noise, both in rail volts, G the
preamp's open-loop gain and V_latch the latch's offset at its input. The real rtl/seq.sv
turns the decisions into RST_N and hyst, and a change of hyst or of the code reaches the
decision after next, as clkgen retimes both on p1.

Every parameter comes from block runs at the same corner (benches/model_blocks.tcl). The
charge ratios, C_F/C_T of every code among them, come from the AC runs of the extracted
array (benches/ratio.tcl), G and the
trip noise from the noise estimate (benches/noise.tcl), and V_latch from a clocked run of the
latch with its input stepped by 50 uV a clock. V_res comes from a clocked run of clkgen, the
extracted array, the preamp and the latch on a fixed rail (benches/residual.sp): five clocks
at the threshold of the AC ratios, then three 2 mV above and three 2 mV below it. The top
plate's change from the end of phase 1 (5 ns before p1e falls) to the strobe, fitted against
the rail, gives the rail at which the top plate stays put, and V_res is its distance from the
threshold of the ratios, in rail volts. The slope of the same fit is the clocked rail-to-top
ratio, about 0.11 with the input pair's Miller charge against 0.35 in the AC runs, so V_res
holds injection, settling and that charge at the trip point. A trip point more than 1 mV
from the run's centre is run again centred on it, up to four runs, so the steps straddle it.
No run of the chain whose threshold the model is compared with sets a parameter.

Three command benches of signoff/resaz.toml make these block runs and write the parameters
into model_parameters.svh in their run folder, which both testbenches include
(benches/model_icarus.tcl runs them in Icarus). `params` prints the parameters and the
model's own threshold with its noise off on a rail falling 10 uV a clock (vfall_model_v,
held to 1.072 to 1.088 V by the row vfall_model). `model` runs the model and the fall deck's
circuit on transistors on one ramp, 1.0885 V falling 0.5 mV a clock from 4.6 us, the fall
bench's window and step in a single pass (agree_mv, row model_agreement), and is the only
bench that runs that circuit for the model. `falsetrip` is described below.

`make falsetrip` runs 200,000 model compares with the rail 1 mV above the model's threshold
computed from its parameters, noise on, at seed 1 and the typical corner, and writes
runs/falsetrip.txt. The bench first checks with noise off that the model turns within
10 uV of that threshold. Its last record, of commit ff662e0 with every analog block
extracted, put the rail at 1.080456 V and gave no false reset. The same bench
(`falsetrip`) feeds the stretch row false_reset at every corner.

## Sequencer

The sequencer's self-checking bench (tests/logic/logic_bench.sv) drives three copies of
the model, one without noise and two with 250 uV rms at their own seeds, through slow ramps
across both thresholds, 1 us steps, chatter within 1 mV of each threshold and 60 rounds of
power-on resets at random clocks and times. A reference written from the rules
(tests/logic/seq_checker.sv: 2 lows assert, 8 highs release, por asserts at once and its
release passes two clock edges, hyst is the complement of RST_N) predicts RST_N and hyst
from the observed decisions, and both are compared at every clock and right after each
por. After a power-on reset with the rail at 1.090 V, reset must stay asserted. The reset
test (tests/logic/reset_test.sv) starts the sequencer unknown, applies por and counts every
X or Z on an output after por and every output that never leaves X. benches/logic.tcl runs
both in Icarus as the command bench `logic`, and fails if a run made fewer checks than its
fixed stimulus plans.

flow/flow.tcl runs the kit's stock OpenROAD-flow-scripts on rtl/seq.sv (flow/config.mk,
flow/seq.sdc) with CORNERS = slow fast (the kit's 1.08 V, 125 C and 1.32 V, -40 C
libraries), a 5% derate and the 1 MHz clock, into build/flow/seq (`make flow`). The
command bench `flow` reads the setup and hold slack of the routed, extracted block and the
violations left after detailed routing from the flow's metrics. The flow synthesises with
its own Yosys script, so its netlist (25 cells) is not cells/seq.spice (21 cells), which
the benches simulate; both come from the same RTL.

## Use

Two commands set everything up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make` | synthesises the sequencer, checks its committed netlist, and runs the whole circuit at the typical corner, printing every decision and RST_N |
| `make test` | runs the tcltest suite, the layout rule measurement and `signoff run` on each configuration in signoff/ |

Other targets, whose results are recorded or read by hand:

| command | what it does |
|---|---|
| `make falsetrip` | 200,000 model compares 1 mV above the model's own threshold at the typical corner, into runs/falsetrip.txt |
| `make crossings` | each block's shortest bench at the four crossing corners, into runs/crossings.txt |
| `make flow` | the sequencer through OpenROAD-flow-scripts, into build/flow/seq |
| `make plots` | runs the fall, noise and power-up benches at tt and draws the datasheet's plots; PLOT_VALUES names the values.csv of a `signoff run` for the corners plot |
| `make table` | the results table of the last `make signoff`; TABLE_ROWS=signoff/resaz.limits.toml gives the specification's rows alone |
| `make benchtime` | runs, clocks and seconds of each bench of the last `make signoff`, from its run folders |

`signoff` is the project's sign-off command and a tool that the project needs; it is installed
on the machine, not in this repository. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

Tools: ngspice 45 with the kit's OSDI models, Yosys with read_slang, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), Tcl 8.6 with
tcllib, GNU make and GNU time, KLayout's Python module (under $PYTHON_EXE), Magic and
Netgen, and the IHP SG13G2 kit under PDK_ROOT. CI installs make, gcc, tcl, tcllib and time
from Debian and fails if a tool or the kit is missing. `make plots` also needs gnuplot
(Debian gnuplot-nox).

## Simulating Resaz

Stock ngspice 45 can't run the analog chain or the whole circuit on the kit's PSP103 models.
A transient stops a few clocks in with "timestep too small; trouble with node vref" (or
another node at a clock edge), whatever the tolerances, integration method or shunt. A
testbench of your own that holds these cells must therefore preload the Newton guard:

    make guard
    LD_PRELOAD=$PWD/build/sim/osdi_guard.so ngspice -b your_bench.sp

Load the kit's models as its .spiceinit does (the OSDI files psp103.osdi, psp103_nqs.osdi,
mosvar.osdi and r3_cmc.osdi), set `num_threads=1`, and add `rshunt=1e12` to the options, as
the benches do, because the latches and the vaz capacitor have nodes with no DC path. The
guard changes only iterates that are not accepted. If it had to change an accepted point,
it prints the node and the time and ngspice exits 1, and such a result must not be used.
OSDI_GUARD_VERBOSE=1 prints its counters at exit. Include cells/resaz.spice for the
schematic of every block, or a drawn block's extraction from `signoff extract
signoff/NAME.toml` in place of its cells/NAME.spice. The bench sources must provide what
the benches above provide: a 1 MHz clock with edges of a few ns, and a reference and bias of
the impedances given, since the reference carries a switched capacitive load every clock.

## Repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the top level resaz.spice, and two generated netlists (sampler.spice from sampler.tcl, seq.spice from seq.tcl) |
| rtl/ | the sequencer, SystemVerilog |
| model/ | the real-number model, SystemVerilog |
| benches/ | ngspice decks, their Tcl post scripts and command benches, the model's testbenches, and crossings.toml |
| tcl/ | measurements: raw-file reader, crossings, decisions at the strobe, worst of corners; the results table |
| flow/ | the sequencer's Yosys script for the simulation netlist, and its OpenROAD flow script, configuration and constraints |
| sim/ | the Newton guard preloaded into ngspice |
| layout/ | the KLayout scripts that draw the seven analog blocks, what they share (common.py), the PNG script and the rule measurement |
| signoff/ | resaz.toml, the locked limits copy, one configuration a drawn block (sampler, preamp, latch, clkgen, por, xdown, lvlup), pending |
| tests/ | tcltest files, the cases they read (cases/), the sequencer's bench and reset test (logic/) and the planted faults (faults/) |
| runs/ | recorded results of make targets that CI does not run (crossings.txt, falsetrip.txt) |
| doc/ | datasheet, design review, design failures, plots and their gnuplot scripts (plots/) |
