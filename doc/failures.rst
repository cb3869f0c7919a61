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
