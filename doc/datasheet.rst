Resaz brown-out monitor
=======================

Resaz watches the 1.2 V core rail (VCORE) of a power-management chip on IHP SG13G2 and
asserts the active-low reset RST_N when the rail falls through 1.080 V. Reset is released
once the rail is back above 1.0957 V. The rail and a 0.600 V reference are sampled on the
bottom plates of one 14 by 14 cap_cmim array of 20 fF units, 70 for the rail and 126 for
the reference, so the falling threshold is 126/70 of VREF and depends on a capacitor ratio
only. Hysteresis holds one rail unit at VSS, which makes the rising threshold 126/69 of
VREF. An autozeroed OTA amplifies the top-plate step and a StrongARM latch decides once a
clock. The preamp stores its offset and low-frequency noise every clock, and no divider
draws current from the rail.

A sequencer in the logic domain asserts RST_N after two consecutive low decisions and
releases it after eight consecutive high ones. A self-biased power-on reset holds RST_N
until VDDA and VDDL are high enough for the monitor to take over.

A 2-bit code thr_l[1:0] from the logic domain lowers the falling threshold to 1.020, 0.960
or 0.900 V, 90% of the rail's lower set points, for a rail that is scaled with the core's
clock. Code 00 is the 1.080 V threshold above, and every figure is given at code 00 unless a
code is named.

Block diagram
-------------

.. code-block:: text

   VDDA domain                                                       VDDL domain

   CLK ─► clkgen ─► p1 p2 p1e p1eb hs hc aref avss bref bvss strobe ck
   VCORE ─► sampler ─ top ─► preamp ─ out ─► latch ─ dec ─► xdown ─┐
   VREF ──►                    ▲ IBIAS                              ├─► seq ─► RST_N
   clkgen ck ───────────────────────────────────────────► xdown ───┤     │
   por (VDDA and VDDL sense) ─────────────────────────────────────┘     │
   clkgen hyst ◄─ lvlup ◄──────────────────────────────────────── hyst_l ┘
   clkgen thr1 thr0 ◄─ 2 x lvlup ◄────────────────────────────────── thr_l[1:0] (pins)

.. list-table:: Blocks
   :header-rows: 1
   :widths: 12 60

   * - block
     - function
   * - clkgen
     - two non-overlapping phases with at least 15 ns gaps, an early phase p1e that opens
       the autozero switches first, the strobe on CLK rising, and the hysteresis control
       and the threshold code retimed on p1 rising
   * - sampler
     - 196 units of 20 fF in common centroid with a dummy ring, bottom-plate switches, two
       reference groups of 7 and 14 units that the threshold code parks
   * - preamp
     - five-transistor OTA with a PMOS pair and a 14 uA tail, closed in unity gain in phase 1
   * - latch
     - stored reference vaz, static pre-stage, StrongARM and SR hold
   * - por
     - bandgap-referenced VDDA detector with hysteresis and a VDDL sense
   * - xdown, lvlup
     - level shifters between the analog and logic domains
   * - seq
     - rtl/seq.sv in sg13g2_stdcell: decision counts, power-on reset synchroniser

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - pin
     - direction
     - description
   * - VDDA
     - supply
     - always-on analog supply, 2.97 to 3.63 V
   * - VDDL
     - supply
     - always-on logic supply, 1.08 to 1.32 V
   * - VSS
     - supply
     - ground of both domains
   * - CLK
     - input
     - 1 MHz clock, 0 to VDDA, 50% duty
   * - VCORE
     - input
     - the monitored rail
   * - VREF
     - input
     - 0.600 V reference
   * - IBIAS
     - input
     - 1 uA bias current, sunk by the preamp from a source fed by VDDA
   * - thr_l[1:0]
     - input
     - threshold code in the VDDL domain, 00 at the chip register's reset (see Threshold set)
   * - RST_N
     - output
     - active-low reset in the VDDL domain

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 8

   * - parameter
     - min
     - typ
     - max
     - unit
   * - VDDA
     - 2.97
     - 3.3
     - 3.63
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - CLK frequency
     -
     - 1
     -
     - MHz
   * - VREF
     -
     - 0.600
     -
     - V
   * - IBIAS
     -
     - 1
     -
     - uA

Electrical characteristics
--------------------------

Every figure below comes from one run of the project's CI (``make test``) on a clean clone
of commit 32fa816, at the typical (tt, 3.3 V, 27 C), slow (ss, 2.97 V, -40 C, wcs passives)
and fast (ff, 3.63 V, 125 C, bcs passives) corners. The source column says what was
simulated: every analog block from its extracted layout (capacitance only) with the
sequencer from the kit's standard-cell netlists, or the real-number model, and names the
bench. A value is the range over the three corners, or the one corner at which its row is
held. The rows at codes 01, 10 and 11, the code change and the 2.4 V floor of the power-on
reset release hold the project's own limits (signoff/resaz.toml), and every other limit is
the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 16 18 12 20

   * - parameter
     - limit
     - value
     - unit
     - source
   * - falling threshold, 0.5 mV second pass
     - 1.072 to 1.088
     - 1.0795 to 1.0800
     - V
     - extracted blocks (fall)
   * - falling threshold, 8 mismatch samples a corner
     - 1.072 to 1.088
     - 1.0790 to 1.0810
     - V
     - extracted blocks (fall)
   * - rising threshold
     -
     - 1.0957 to 1.0962
     - V
     - extracted blocks (hyst)
   * - hysteresis
     - 10 to 20
     - 15.9 to 16.4
     - mV
     - extracted blocks (hyst)
   * - falling threshold at codes 01, 10 and 11, from 1.020, 0.960 and 0.900 V
     - -8 to 8
     - -0.547 to -0.046
     - mV
     - extracted blocks (level)
   * - hysteresis at codes 01, 10 and 11
     - 10 to 20
     - 13.5 to 15.5
     - mV
     - extracted blocks (level)
   * - falling threshold at code 11, 8 mismatch samples at tt, from 0.900 V
     - -8 to 8
     - -0.545 to 0.455
     - mV
     - extracted blocks (level)
   * - RST_N asserted after the code returns from 11 to 00, rail at 1.0 V
     - at most 5
     - 2.755
     - us
     - extracted blocks (step)
   * - trip noise at 125 C (estimate)
     - at most 300
     - 201.4 to 224.0
     - uV rms
     - extracted blocks (noise)
   * - reset delay, rail 1.2 to 1.0 V in 1 us
     - at most 5
     - 2.805
     - us
     - extracted blocks (step)
   * - rail at first release, ramps of 10 us and 100 us
     - at least 1.0957
     - 1.188 to 1.200
     - V
     - extracted blocks (powerup)
   * - preamp phase margin in the autozero loop
     - at least 60
     - 87.0 to 88.2
     - deg
     - extracted blocks (pm)
   * - supply current, VDDA and VDDL, tt
     - at most 60
     - 26.1
     - uA
     - extracted blocks (supply)
   * - power-on reset release, VDDA, ramps of 10 us, 100 us and 1 ms
     - 2.4 to 2.97
     - 2.571 to 2.813
     - V
     - extracted blocks (por)
   * - power-on reset release, VDDA, 40 mismatch samples a corner, 100 us ramp to 2.97 V
     - 2.4 to 2.97
     - 2.524 to 2.739
     - V
     - extracted blocks (porstart)
   * - preamp open-loop gain
     - at least 40
     - 46.0 to 50.7
     - dB
     - extracted blocks (frontend)
   * - charge-ratio threshold error, code 00
     - -1 to 1
     - 0.0018 to 0.0022
     - mV
     - extracted sampler (ratio)
   * - charge-ratio threshold error, codes 01, 10 and 11
     - -1 to 1
     - -0.0125 to 0.0026
     - mV
     - extracted sampler (ratio)
   * - model's falling threshold
     - 1.072 to 1.088
     - 1.0793 to 1.0796
     - V
     - model, parameters from block runs (params)
   * - model against transistors
     - at most 2
     - 0.0018 to 0.4983
     - mV
     - model and extracted blocks (model)

The trip noise is an estimate, since ngspice has no periodic noise analysis and its devices
are silent in a transient. It adds the preamp's noise from .noise, sampled in phase 1 and
compared in phase 2 one delay later, to the computed kT/C of the array, and refers the sum
to the rail.

Timing
------

Thresholds are the rail at the strobe of the first decision of the new sign. The sequencer
takes each decision on the next falling edge of CLK, half a clock after the strobe, so
RST_N follows a threshold with a lag set by the counts.

.. list-table::
   :header-rows: 1
   :widths: 40 20 30

   * - event
     - RST_N lag
     - note
   * - rail falls through the falling threshold
     - 1.5 us
     - two low decisions; in the hyst bench's 0.5 mV second pass RST_N falls at a rail
       of 1.0786 to 1.0791 V (rst_fall_v)
   * - rail rises through the rising threshold
     - 7.5 us
     - eight high decisions; in the rising second pass RST_N rises at a rail of 1.0995
       to 1.1000 V (rst_rise_v)
   * - rail steps from 1.2 to 1.0 V in 1 us
     - 2.805 us at most
     - step bench, every corner, limit 5 us
   * - power-on reset released
     - two clock edges, then eight high decisions
     - the synchroniser and the release count
   * - threshold code changes
     - one or two clocks to the first compare, then the counts
     - clkgen takes the code at the next rise of p1, 98 to 106 ns after CLK rises, and
       the compare decided at the CLK rise after that is the first at the new code; code
       11 back to 00 at a rail of 1.0 V, changed in mid phase 2, asserts RST_N 2.755 us
       later at most (step bench, every corner)

Power-up
--------

Until VDDA reaches the power-on reset's release level and VDDL is present, the power-on
reset holds RST_N low, and its zero-current state holds reset as well. The release level is
2.571 to 2.813 V over the corners and ramps of 10 us, 100 us and 1 ms. In the mismatch run,
40 fixed-seed samples at each corner on a 100 us ramp of VDDA to 2.97 V held to 500 us,
every sample released, at 2.524 to 2.739 V (2.537 to 2.686 V at tt, 2.524 to 2.657 V at
slow, 2.539 to 2.739 V at fast), so none released below 2.4 V or failed to release at the
least VDDA. A falling VDDA reasserts reset at 2.22 to 2.35 V on falls of 100 us and 1 ms
and at 1.65 to 1.94 V on a 10 us fall. The power-on reset puts the sequencer in its
asserted state with hysteresis on, so a rail that is up before VDDA but lies between the
two thresholds keeps RST_N low. With VDDA, VDDL and VCORE ramping together, RST_N is
first released at a rail of 1.188 (100 us ramp) to 1.200 (10 us ramp) V, above the rising
threshold.

.. image:: powerup.png

What the sources must provide
-----------------------------

- CLK from 0 to VDDA with edges of a few ns. The benches drive it through 1 kohm with 5 ns
  edges. The clock generator makes every phase from it, so its duty cycle sets the length
  of both phases.
- VREF of 0.600 V through at most 1 kohm. The 126 reference units, 2.5 pF, are switched
  onto VREF at the start of every phase 1 and must settle within 10 ppm in 400 ns, which a
  1 kohm source does (row sampler_settling). A bandgap buffer must absorb that 2.5 pF step
  every clock.
- IBIAS of 1 uA from a high-impedance source fed by VDDA (the benches use 50 Mohm in
  parallel).
- VCORE is sampled through the rail switches onto 70 units, 1.4 pF, every phase 2. The
  benches drive it through 1 ohm.
- RST_N drives one logic input and its wiring.

In power-up the reference and bias must rise with VDDA and reach their values by
VDDA = 1.2 V, as a bandgap does. A reference that followed VDDA in proportion would keep
every decision high, and only the power-on reset would hold RST_N.

Threshold, corners and mismatch
-------------------------------

The plots are drawn by ``make plots`` with the gnuplot scripts in doc/plots. The ramp and
noise plots come from runs of commit ff662e0 at tt, the power-up plot from a run of commit
7e7b05d at tt, the code-change plot from a run of commit ab0674e at tt and the corners plot
from the CI run of commit ab0674e, and each names its run, corner and netlist beneath it. The ramp plot shows the fall bench's
two passes, 2 mV a clock to the first low decision and 0.5 mV a clock from 2.5 mV above it.

.. image:: threshold_ramp.png

.. image:: threshold_corners.png

The falling threshold is set by the extracted array's charge ratio, 126/70 of VREF within
0.0022 mV at the rail, less a residual offset of the autozeroed extracted preamp and latch
of 0.41 to 0.66 mV. Mismatch (8 fixed-seed samples at each corner) spreads it over
1.0790 to 1.0810 V.

.. list-table:: Falling threshold on the fall bench's 0.5 mV second pass (V)
   :header-rows: 1
   :widths: 50 15 15 15

   * - netlist
     - tt
     - slow
     - fast
   * - every block a schematic (``signoff sim --schematic``, commit 6c8a740)
     - 1.079453
     - 1.079453
     - 1.079453
   * - sampler, preamp and latch extracted (CI run of commit 6c8a740)
     - 1.079453
     - 1.079953
     - 1.079453
   * - every analog block extracted (CI run of commit ab0674e)
     - 1.079453
     - 1.079953
     - 1.079453

At slow the extracted chain turns one step earlier than the schematic, a shift of no more
than 0.5 mV, and at tt and fast both turn at the same step. Drawing clkgen and the crossings
moved no threshold by a step. The schematic row's chain schematics are today's.

.. image:: trip_noise.png

Threshold set
-------------

The code thr_l[1:0] parks reference units, group A (7 units) for thr[0] and group B (14
units) for thr[1]. A parked group sits at VREF in both phases and moves no charge, so C_T
stays 196 units and the falling threshold is VREF times the active reference units over the
70 rail units. Hysteresis keeps each rising threshold at 70/69 of its falling one.

.. list-table:: Design values
   :header-rows: 1
   :widths: 10 22 18 18 22

   * - code
     - active reference units
     - falling (V)
     - rising (V)
     - rail set point (V)
   * - 00
     - 126
     - 1.080
     - 1.0957
     - 1.200
   * - 01
     - 119
     - 1.020
     - 1.0348
     - 1.133
   * - 10
     - 112
     - 0.960
     - 0.9739
     - 1.067
   * - 11
     - 105
     - 0.900
     - 0.9130
     - 1.000

Each falling threshold is 90% of a set point of the rail. The table below comes from the CI
run of commit ab0674e, with every analog block extracted. Codes 01, 10 and 11 are read from
one run of the level bench a code and corner, which finds the falling threshold with
hysteresis released and then the rising one with hysteresis held. Code 00 comes from the
hyst bench, which runs the whole circuit with the sequencer driving hysteresis; the fall
bench reads its falling threshold on its own
0.5 mV steps as 1.0795 to 1.0800 V.

.. list-table:: Thresholds of each code at each corner
   :header-rows: 1
   :widths: 10 22 16 16 16

   * - code
     - threshold (V)
     - tt
     - slow
     - fast
   * - 00
     - falling (hyst)
     - 1.079801
     - 1.079801
     - 1.079301
   * - 00
     - rising (hyst)
     - 1.095739
     - 1.096239
     - 1.095739
   * - 01
     - falling (level)
     - 1.019453
     - 1.019953
     - 1.019453
   * - 01
     - rising (level)
     - 1.034937
     - 1.035437
     - 1.034937
   * - 10
     - falling (level)
     - 0.959455
     - 0.959954
     - 0.959455
   * - 10
     - rising (level)
     - 0.974442
     - 0.974440
     - 0.973941
   * - 11
     - falling (level)
     - 0.899455
     - 0.899954
     - 0.899455
   * - 11
     - rising (level)
     - 0.913442
     - 0.913440
     - 0.912941

Every falling threshold lies 0.05 to 0.70 mV below its level, the chain's residual offset
read on 0.5 mV steps. The hysteresis is 1/69 of the falling threshold, 15.7 mV at code 00 and
13.0 mV at code 11, and each figure reads two thresholds on 0.5 mV steps, so it lies up to
1 mV above that. In the fixed-seed mismatch run at code 11 (8 samples at tt) the falling
threshold lies -0.545 to 0.455 mV from 0.900 V.

Two lvlup cells bring the code into the VDDA domain, and clkgen takes it with hyst at the
rise of p1, 98 to 106 ns after CLK rises (the clkgen bench's strobe delay, the strobe's lead
on the fall of p2 and the gap to p1, over the corners). In phase 1 every group is on VREF
either way, so the code first acts in the phase 2 that follows, in the compare decided at the
next CLK rise, and a change later in the clock waits for the next rise of p1. From that
compare the sequencer's counts apply: a threshold raised above the rail asserts RST_N after
two low decisions, and a threshold lowered below a rail that holds reset releases RST_N after
eight high ones. In the step bench, with the rail at 1.0 V and reset asserted, code 11 at
16.25 us (mid phase 2) releases RST_N at 25.0 us, and code 00 at 26.25 us asserts it again
2.754 to 2.755 us later at every corner.

.. image:: level_change.png

Real-number model
-----------------

model/resaz_model.sv decides at each strobe by

.. code-block:: text

   dec = G ((C_R VCORE - C_F VREF)/C_T + (C_R/C_T) (V_res + V_n)) + V_latch > 0

and runs the real sequencer. Its parameters come from block runs at the same corner, made
by the params and model benches in the same CI run, on the extracted clkgen, sampler,
preamp and latch. The residual
offset comes from a clocked run of clkgen, array, preamp and latch on a rail held at the
threshold of the AC ratios and 2 mV either side, as the top plate's change over the compare
phase referred to the rail by the slope of the same run. No parameter is taken from the fall
deck's circuit, which only the agreement run simulates, on its own ramp of 0.5 mV a clock
from 1.0885 V. C_F is the active reference units of the code (model input thr), and C_T
stays 196 units at every code.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - parameter
     - tt
     - slow
     - fast
   * - C_R/C_T, 70 units
     - 0.34907
     - 0.34975
     - 0.34825
   * - C_R/C_T, 69 units
     - 0.34408
     - 0.34475
     - 0.34327
   * - C_F/C_T, code 00 (126 units)
     - 0.62832
     - 0.62955
     - 0.62685
   * - C_F/C_T, code 01 (119 units)
     - 0.59341
     - 0.59457
     - 0.59202
   * - C_F/C_T, code 10 (112 units)
     - 0.55851
     - 0.55960
     - 0.55720
   * - C_F/C_T, code 11 (105 units)
     - 0.52360
     - 0.52462
     - 0.52237
   * - threshold of the ratios (V)
     - 1.08000
     - 1.08000
     - 1.08000
   * - preamp gain G
     - 159.5
     - 180.6
     - 119.9
   * - latch offset V_latch (mV at its input)
     - 0.274
     - 0.269
     - 0.350
   * - clocked rail-to-top ratio of the residual run
     - 0.1792
     - 0.1773
     - 0.1997
   * - residual offset V_res (mV at the rail)
     - 0.541
     - 0.409
     - 0.662
   * - trip noise (uV rms at the rail, corner temperature)
     - 180.1
     - 149.6
     - 224.0
   * - model's threshold (V)
     - 1.07946
     - 1.07959
     - 1.07933
   * - model on the agreement ramp (V)
     - 1.07905
     - 1.07955
     - 1.07905
   * - transistors on the agreement ramp (V)
     - 1.07955
     - 1.07955
     - 1.07955

V_latch is added to the preamp's output in the model, so it carries the opposite sign of the
latch bench's offset (vaz less in at the turn), which comes from another staircase.

The model's falling threshold, on a rail falling 10 uV a clock, is held to the
specification's 1.072 to 1.088 V by a row of the project's own (vfall_model). On the
agreement ramp the model and the transistors turn at the same 0.5 mV step at slow. At tt and
fast the model's threshold lies just below the transistors' step, and it turns one step
later.

In 200,000 compares at the typical corner with the rail 1 mV above the model's threshold
computed from its parameters (1.080456 V) and noise on, the model with its parameters from
the extracted clkgen, sampler, preamp and latch gave no false resets (runs/falsetrip.txt,
``make falsetrip`` at commit ff662e0).

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 45 20 20

   * - check
     - limit
     - result
   * - logic bench failures (34,977 compared clocks)
     - 0
     - 0
   * - unknown outputs after reset
     - 0
     - 0
   * - worst setup slack, slow and fast, 5% derate
     - at least 0 ns
     - 19.36 ns
   * - worst hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.122 ns
   * - violations after detailed routing
     - 0
     - 0

The self-checking bench compares RST_N and hyst with a reference written from the rules at
every clock of ramps, 1 us steps, chatter near both thresholds and power-on resets at random
clocks. The reset test counts unknown outputs after the power-on reset in Icarus. The flow
is the kit's stock OpenROAD-flow-scripts at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) libraries with a 5% derate and the 1 MHz clock. The routed block, 96 by 96 um, is
sized for the stock power grid, not for its 25 cells.

Sampler layout
--------------

.. image:: sampler_layout.png

The sampler is 96.75 by 111.15 um. It passes the kit's DRC and LVS, and its extracted
netlist is simulated in every bench that holds it. Group B of the threshold set is one unit
in every row and every column, point-symmetric about the centre, and group A is the unit
beside the centre and three point-symmetric pairs. Each group has its own Metal4 trunk
under the plates, its own bus below the array and its own switch pair in the row of ten
switches. The top plate couples 0.542 fF a unit to its own group's bottom plate outside the
units (0.546 fF in group A), in the proportion of the unit counts, so the ratio of every
code holds (ratio bench, signoff/sampler.toml, -0.0125 to 0.0026 mV at the rail over the
codes and corners).

Comparator layout
-----------------

.. image:: preamp_layout.png

.. image:: latch_layout.png

The preamp is 58.8 by 35.6 um and the latch 35.2 by 45.9 um. Each passes the kit's DRC and
LVS, and its extracted netlist (capacitance only) is simulated in every bench that holds it.
In the preamp, the input pair is one ABBA row of 32 fingers with a dummy at each end, and
top runs between VSS lines from the autozero switch to the pair's gate bus and out to its
port. p1e and p1eb reach the switch and its dummy as an adjacent pair that never crosses
top. In the latch the two sides are mirrored about one axis, and in and vaz run as a pair
under a VSS sheet that separates them from the vaz capacitor's plate and from every net
that moves after p1e falls.

.. list-table::
   :header-rows: 1
   :widths: 40 18 20 8 20

   * - parameter
     - limit
     - value
     - unit
     - source
   * - top-plate injection at the rail, capacitors standing in for the array
     - -1 to 1
     - 0.013 to 0.018
     - mV
     - extracted preamp (injection, signoff/preamp.toml)
   * - p1e and p1eb charge onto the held top, summed, at the rail
     - -0.24 to 0.24
     - -0.041 to -0.018
     - mV
     - extracted preamp (injection)
   * - p1e and p1eb coupling onto top, switches off
     -
     - 0.196 to 0.205 (p1e), 0.185 to 0.189 (p1eb)
     - fF
     - extracted preamp (injection)
   * - p1, p2, hs and hc coupling onto top inside the array
     -
     - 0
     - fF
     - extracted sampler (ratio)
   * - latch decision for 1 mV of either sign
     - at most 30
     - 2.55 to 2.96
     - ns
     - extracted latch (latch, signoff/latch.toml)
   * - latch offset, vaz less in at the turn
     -
     - -0.62 to -0.19
     - mV
     - extracted latch (latch), to about 0.3 mV
   * - vaz pedestal
     - -0.5 to 0.5
     - -0.055 to 0.090
     - mV
     - extracted latch (latch)

Clock generator layout
----------------------

.. image:: clkgen_layout.png

clkgen is 46.40 by 62.64 um and passes the kit's DRC and LVS (125 devices). It is four
stripes, each an NMOS row and a PMOS row about a Metal2 channel between a VSS and a VDDA
rail, joined by Metal3 risers. The delay capacitor lies over the starved inverter and the
output inverters of the phase delay, and each gap capacitor beside its own starved
inverter, with the non-overlap core between the two gap delays, so that delay, hold1 and
hold2 carry 4.5 to 5 fF of wire each. The p1 and p2 drivers and the switch drives of the
hysteresis unit and both parked groups leave on the top edge at the spacing of the
sampler's gate ports, and p1e and p1eb leave the left edge as an adjacent Metal2 pair.

The wire on the delay and hold nodes slows their starved edges, so the extracted gaps and
the strobe lead are longer than the schematic's and the p1e high time is shorter. The
preamp's settling is counted in the p1e high time that the extracted clkgen gives at the
same corner (pm bench).

.. list-table:: Clock generator, schematic against extraction (clkgen bench)
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - figure
     - tt sch.
     - tt ext.
     - slow sch.
     - slow ext.
     - fast sch.
     - fast ext.
   * - gap, p2 falling to p1 rising (ns)
     - 29.49
     - 33.77
     - 31.68
     - 36.30
     - 29.91
     - 34.32
   * - gap, p1 falling to p2 rising (ns)
     - 29.21
     - 33.80
     - 31.37
     - 36.11
     - 29.63
     - 34.51
   * - p1e falling before p1 (ns)
     - 42.32
     - 46.71
     - 45.69
     - 50.40
     - 42.69
     - 47.28
   * - strobe rising before p2 falls (ns)
     - 58.62
     - 63.24
     - 63.49
     - 68.29
     - 60.31
     - 65.32
   * - strobe falling after p1e (ns)
     - 0.025
     - 0.065
     - 0.027
     - 0.067
     - 0.029
     - 0.069
   * - p1e high time (ns)
     - 412.4
     - 403.5
     - 405.4
     - 396.0
     - 410.3
     - 400.9
   * - mean current (uA)
     - 4.31
     - 5.50
     - 3.70
     - 4.64
     - 5.18
     - 6.74
   * - settle_taus over the p1e high time (pm bench)
     - 14.17
     - 13.87
     - 15.36
     - 15.00
     - 11.59
     - 11.33

The schematic columns come from ``signoff sim --schematic`` runs of the clkgen bench on
today's clkgen schematic, which is that of commit 6c8a740 and gives the figures of that
commit's CI run, and settle_taus from that CI run. The extracted columns come from the CI
run of commit ab0674e. At the crossing of
fast, 125 C and VDDA 3.63 V with wcs capacitors (make crossings, commit 592fe7d) the clock
current is 7.53 uA against 8 uA and settle_taus 9.12 over a p1e high time of 384.1 ns.

Power-on reset layout
---------------------

.. image:: por_layout.png

The power-on reset is 314.40 by 32.90 um and passes the kit's DRC and LVS. Its rhigh
resistors are folded into 326 segments of 0.5 um width at a 0.9 um pitch, with xra and xrb
interleaved column by column in 12.5 um segments, xrtop and xrbot likewise in 15 um
segments and the mirror's source resistors xrsm and xrso in 12.5 um segments. The input
pair is drawn as two 3 by 6 um halves a side in the order xpb1, xpa1, xpa2, xpb2, so cmp
stays in the middle of the group. The nine pnpMPA form a 3 x 3 block with the unit device
xq1 in the middle. The four capacitors are cap_cmim, with their top plates on pbias, gain,
sense and por_l and their bottom plates on VSS for pbias and on the quiet supply for the
others. The devices are grouped by function so that gain, cmp and pbias stay short, with
pbias between a VDDA track and a VDDA shield line. In a schematic run at fast with 30 fF
added on cmp, the release on a 10 us ramp came about 8 mV later for each fF and the
reassertion on a 10 us fall about 16 mV lower. xkeep sits in a VDDL well of its own,
more than 1.8 um from the VDDA wells. The resistor bank sets the cell's length.

.. list-table:: Power-on reset release in VDDA on ramps of 10 us, 100 us and 1 ms (V)
   :header-rows: 1
   :widths: 40 20 20 20

   * - netlist
     - tt
     - slow
     - fast
   * - schematic (``signoff sim --schematic``, commit 32fa816)
     - 2.613, 2.587, 2.568
     - 2.553, 2.573, 2.562
     - 2.686, 2.599, 2.571
   * - extracted (CI run of commit 32fa816)
     - 2.683, 2.619, 2.578
     - 2.584, 2.597, 2.571
     - 2.813, 2.639, 2.582

The extracted cell releases later on the 10 us ramp, because its wiring slows the
comparator and gain stage, whose bias is about 0.15 uA. At slow the 10 us ramp releases
below the 100 us one on both netlists, since the ramp couples into the comparator's inputs
through the wells of the input pair, which sit on VDDA.

Level shifter layouts
---------------------

.. image:: xdown_layout.png

.. image:: lvlup_layout.png

xdown is 7.90 by 10.84 um and lvlup 19.05 by 14.14 um. Each passes the kit's DRC and LVS
and has its NMOS row on the ring, its PMOS row above a Metal2 channel, the inputs on the
left edge and the output on the right. The lv PMOS sit in a VDDL well of their own, 1.85 um
from lvlup's VDDA well (the kit's rule for wells on different nets is 1.8 um). xdown's
delay into a flop's clock input is 0.40 to 0.56 ns extracted at the three corners, and lvlup
switches at ss, -40 C with VDDA at 3.63 V and VDDL at 1.08 V (signoff/lvlup.toml).
