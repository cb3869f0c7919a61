Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures come from schematic runs at
the corner named.

Autozero injection over budget at fast
--------------------------------------

With a dummy of half the width and the same length as the autozero switch, the top-plate
injection was -1.08 mV referred to the rail at the fast corner. Nearly all of the switch's
channel charge lands on the 4 pF top plate rather than half of it, so a dummy of half the
charge takes back only half. The dummy keeps half the width, to match the overlap
capacitance, and has twice the length, so its channel charge equals the switch's. The
injection is now -0.08 mV (frontend bench, fast).

Rail-referred figures off by a factor of three
----------------------------------------------

Referring the top-plate step to the rail gave a factor of 9.2 instead of about 3.1. The
gate-drain capacitance of the input pair, multiplied by the preamp gain, adds about 8 pF to
the top plate in phase 2. The residual offset is now taken from the measured slope at the
end of the phase, which is exact at the trip point, and the injection from the slope 15 ns
into phase 2, while the output is still clipped.

Noise estimate dominated by the sampler switches
------------------------------------------------

The first noise estimate was 549 uV at the rail and grew with the upper limit of the
integration band. The thermal noise of the bottom-plate switches reaches the top plate
through the array up to GHz. The noise deck now models the array as a capacitor whose value
is measured from the real sampler, so that the array's share is the computed kT/C, and the
top-plate capacitance and charge ratio are measured by AC runs on the real cells.

Measures lost when a deck runs twice
------------------------------------

A ``.control`` block with ``run`` made the batch run simulate twice, and the ``.meas param``
lines of the second pass failed. Decks that measure with ``.meas`` have no control block and
use ``.save``.

Clock phases inverted
---------------------

The first clock generator put the strobe 540 ns before p2 fell instead of a few tens of ns,
because its delay chain had one inverter too many. The third stage was removed.

Hysteresis flop stuck, clock generator at 72 uA
-----------------------------------------------

The transmission gate at the master input of the hysteresis flop had its gate and source
pins swapped, so the flop never followed hyst and a path stayed on. The pin order was
corrected.

Latch wrong for 1 mV
--------------------

A StrongARM placed directly on ``in`` and vaz kicks both nodes with about the same charge,
but ``in`` carries about 100 fF and vaz 218 fF, which left an error of about 12 mV. A
static stage of about 1.3 uA with equal output capacitors now sits between them and the
StrongARM, so the kickback becomes a common-mode step.

Latch offset following the previous decision
--------------------------------------------

The SR latch loaded the two StrongARM outputs differently depending on the state it held.
Each output now drives an identical idle inverter, and the inverters drive a NAND latch.

vaz pedestal of -0.6 to -0.95 mV
--------------------------------

With 2 ns edges on p1e, the half-size dummy could not cancel the slow turn-off of the vaz
switch. The switch gate has its own local driver with a sub-ns edge, which brought the
pedestal to about +0.3 mV.

Metastable operating points
---------------------------

The SR latch and the hysteresis flop settled at their metastable points in the operating
point of the block benches, and the vaz capacitor's series resistor sat on a node with no
DC path, which gave NaN. The block benches set ``.nodeset`` on both latches, the vaz
capacitor is turned round so that its resistor sits on VSS, and every simulation adds
``rshunt=1e12``.

Supply detector spread over corners
-----------------------------------

A power-on detector built on stacked thresholds would spread by about 0.4 V, since the hv
NMOS threshold runs from 0.58 V (fast) to 0.82 V (slow). The detector is a comparator on
two pnpMPA branches of 1 and 8 emitters, whose trip is bandgap-referenced at 2.50 to
2.54 V of VDDA over the corners.

False release at VDDA of 0.7 to 1.2 V
-------------------------------------

The load of the comparator drew current from VDDA while its input pair had no headroom. The
bias is now mirrored, and the gain device is a quarter of the mirror, so an idle or
balanced comparator leaves the chain in reset.

Bias node at -4 V on a 10 us ramp
---------------------------------

The channel charge of a 100 um long bias device with its gate at VSS was dragged out of its
small drain node. Only one long device remains, draining into a diode, and every other bias
device is a short mirror.

Power-on nodes lagging on fast ramps
------------------------------------

With bias currents still tiny, the gain and sense nodes and por_l lagged their supplies on
a 10 us ramp, and sense_ok read 0. Coupling capacitance of 10 fF from VDDA to the gain and
sense nodes and 30 fF from VDDL to por_l holds them at their reset levels.

Whole-chain transients stopping with "timestep too small"
---------------------------------------------------------

Every run of the analog chain or the whole circuit stopped at a clock edge with "timestep
too small", at a moment that moved with any small change of the deck, and no tolerance,
integration method, shunt or step limit cured it. The cause is in ngspice 45: after a
failed Newton iteration it shortens the step but keeps the failed iterate, and the OSDI
PSP103 model, which has no voltage limiting, is evaluated there, so the iterate runs away
to NaN and every retry starts from NaN. Every simulation now preloads sim/osdi_guard.c,
which restarts a rejected time point from the last accepted solution, limits each node's
change to 1 V an iteration and clamps node voltages to -1.5 to 4.8 V. Converged points are
not changed. Against a run at reltol = 1e-5 the decisions were identical and the preamp
output at the strobe agreed within 0.14 mV.

Power-on reset runs stopping at the release edge
------------------------------------------------

About 2 % of the power-on reset runs stopped with "timestep too small" at the release or
reassertion edge while por_l loaded a sg13g2_dfrbp_1 whose D and CLK were held low, which
leaves internal stack nodes of the flop floating. The por and porsense benches load por_l
with a sg13g2_buf_1 input instead.
