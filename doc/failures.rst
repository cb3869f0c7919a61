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
change to 1 V an iteration and clamps node voltages to -1.5 to 4.8 V. Against a run at reltol = 1e-5 the decisions were identical and the preamp output at the
strobe agreed within 0.14 mV.

The failure is reproduced by running the fall bench at tt without the guard
(``signoff sim signoff/resaz.toml fall --corner tt``, no LD_PRELOAD). The nominal run stops
with ``doAnalyses: TRAN: Timestep too small; time = 4.58453e-06, timestep = 6.25e-21:
trouble with node "vref"``, and each of the 8 mismatch samples stops with the same message
(sample 1 at 1.61752 us).

Power-on reset runs stopping at the release edge
------------------------------------------------

About 2 % of the power-on reset runs stopped with "timestep too small" at the release or
reassertion edge while por_l loaded a sg13g2_dfrbp_1 whose D and CLK were held low, which
leaves internal stack nodes of the flop floating. The por and porsense benches load por_l
with a sg13g2_buf_1 input instead.

Guard changes not seen on accepted points
-----------------------------------------

The Newton guard restarts, limits and clamps iterates, and nothing showed whether one of
them was the last iterate of an accepted point. ngspice returns from a converged Newton
loop without swapping its solution vectors, so the accepted point is the last iterate as
the guard left it. The guard now records what it changed in each iteration and judges the
record once the point is accepted (a later time point, the first transient load after the
operating point, the small-signal load, or the end of the run). A changed accepted point
stops the run with the node and the time on stderr, and ngspice exits 1. On the fall bench
at tt (nominal and 8 samples) and at slow, schematic array, the guard clamped 237 to 529
iterates and limited 18,000 to 34,000 a run, none of them on an accepted point. On clkgen,
latch and pm, which converge without the guard, every figure agrees with stock ngspice
within half of what halving or doubling reltol changes it, and pm's operating-point and AC
figures are identical (tests/guard.test). The transient figures are not identical on
clkgen, latch and pm's run of clkgen, because the guard's restarts send Newton along another
path to the same point.

Trunks coupling to the top plate through the shield slots
---------------------------------------------------------

The first drawn array had only VSS Metal5 strips over the row gaps, and the extraction gave
about 0.87 fF from top to each of bottom_rail and bottom_ref, through the 0.25 um slots
beside each strip. At about 5.6 mV per fF per trunk that would use the whole layout budget.
A VSS Metal4 strip now lies under each Metal5 strip, and the trunks drop to Metal3 beneath
it at every row gap. An extraction of a copy with the trunk vias removed, which gives every
plate its own node, showed less than 1 aF from top to the trunks and buses. What remains
from top to each group is 0.54 fF a unit, the unit's own plate and strap fringe, which
scales with the unit count and does not move the threshold.

Latch current over its budget at the high supply
------------------------------------------------

At ss, -40 C with VDDA at 3.63 V (make crossings) the latch drew 2.62 uA against its
2.5 uA row, 1.68 uA at the locked slow corner. The static pre-stage's tail is a long PMOS
with its gate on VSS, so its current follows VDDA. The tail is now 30 um long instead of
20 um, and the latch draws 1.90 uA there and 1.41 uA at tt, with every latch row met at the
three corners and the four crossings (schematic). The case is kept as the row
latch_current_high_supply.

Autozero settling short with slow passives at the hot corner
------------------------------------------------------------

At ff, 125 C, VDDA 3.63 V with wcs capacitors (make crossings, extracted array) the
autozero loop settled 8.62 time constants in 400 ns against the budget of 9, with a unity
gain frequency of 3.43 MHz. At 125 C the input pair, near weak inversion, has about a
quarter less gm for its current than at 27 C, and the wcs array adds capacitance to the top
plate. The tail is now 13 uA (thirteen fingers instead of twelve), which gives 9.18 time
constants there, with phase margin, gain, injection and trip noise still met at the three
corners and the four crossings, and the falling threshold at 1.0790 to 1.0795 V at the
three corners. No row can hold this crossing, because a row's at can't set the passives,
so it stays a case of make crossings.

Counted in the p1e high time that clkgen gives at this crossing (394.1 ns) instead of
400 ns, the same loop settles 9.04 time constants, the least margin of any corner or
crossing.

Latch decisions alternating near zero
-------------------------------------

The model bench's first latch run assumed that the decisions turn from high to low once as
the latch input steps down by 25 uV a clock. At tt they alternated, high, low, high, over a
band of about 0.25 mV at the latch input, since each decision leaves a small offset of the
other sign for the next. The run now steps by 50 uV a clock over 1 mV either side, takes the
latch's offset as the middle of the band and prints the band (latch_band_mv). Referred to
the rail through the chain's gain of about 35 the band is under 10 uV.

Model deciding on an unknown hysteresis state
---------------------------------------------

With hyst unknown, as before a power-on reset, the model's front end took the rail ratio as
zero and decided low, so a model run would have hidden a sequencer that is never reset. An
unknown hysteresis state now gives an unknown decision.

Reversed hysteresis beyond the model bench's reach
--------------------------------------------------

With clkgen's hysteresis drives reversed (the planted fault hyst_drive_inverted), the chain
turns at about 1.096 V, 16 mV above the threshold of the AC ratios. The first chain run
searched only 6 mV either side and the bench stopped without a figure, and the model's
threshold was read on the fall bench's ramp, whose slow window starts at 1.092 V. The chain
now ramps by 3 mV a clock out to 21 mV either side, and vfall_model_v is read on a rail of
the model's own falling 10 uV a clock from 1.110 V, so such a fault shows as a threshold
out of limits. agree_mv is still read on the fall bench's ramp, and is not printed when
either threshold lies outside its window.

Residual read inside the p1e edge
---------------------------------

The first fixed-rail residual run took the end of phase 1 where p1e fell through 90 % of
VDDA. p1e and the strobe fall together in under a nanosecond, and by that point the
switch's overlap and the latch reset had already pulled the top plate down by about
0.3 mV, which the run read as a residual of 2.99 mV at tt against 0.36 mV from the chain.
The top plate is settled in unity gain for the last part of phase 1, so the run now reads
it 5 ns before p1e falls through half of VDDA, and the residual is 0.42 mV at tt.

Residual run far from the trip point
------------------------------------

With clkgen's hysteresis drives reversed (hyst_drive_inverted), the fixed-rail run at the
threshold of the AC ratios lay about 16 mV below the circuit's trip point. The preamp output
clipped, the fitted slope doubled, and the model's threshold came out at 1.0891 V, only
1.1 mV outside its row. The run is now repeated centred on the trip point that it found
while that lies more than 1 mV from its centre, up to four runs. The reversed drives then
give 1.0952 V at tt in three runs, and a good circuit needs one.

Preamp dummy coupling twice the switch's
----------------------------------------

In the first preamp layout the extracted coupling from p1eb to top was 0.058 fF against
0.014 fF from p1e, because the dummy's source and drain are both top and face it on both
sides while the switch faces it on one. The net 0.044 fF of a 3.3 V swing was a third of
the coupling budget. The switch's top strip now runs 0.35 um past its gate, which gives
0.068 and 0.070 fF, and the injection bench's coupling sum is -0.021 to -0.044 mV over
the corners (extracted preamp).

Latch deciding one way for both signs
-------------------------------------

The first track order under the StrongARM left 1.4 fF more from evalb to outb than to
outa, and the extracted latch gave the same decision for +1 mV and -1 mV. Each net that
crosses the axis now has its partner on the next track, and evalb runs on both sides of
the outa and outb pair with VSS lines beyond, so the a and b couplings match within
0.02 fF.

Extracted latch pedestal at fast
--------------------------------

Extracted devices are simulated with pre_layout=0, which gives them less gate overlap than
the schematic's, and that moved the vaz pedestal by about -0.5 mV. The wiring added
-0.25 mV, so the extracted pedestal was -0.42, -0.28 and -0.60 mV at tt, slow and fast,
against the 0.5 mV row. The dummy's two vaz strips now run 0.52 um down beside its gate
contact, which raises its own coupling from p1eb to vaz from 0.03 to 0.07 fF, and the
pedestal is 0.027, 0.090 and -0.055 mV. The trim is sensitive: 0.45 um gave -0.36 mV at
fast.

Latch bench measures lost in its control block
----------------------------------------------

The latch bench gained a control block to write the raw file for its offset staircase.
The batch run then evaluated every dot measure twice, and the second pass failed on each
param measure. The measures moved into the control block, where a ``<`` in a ``let`` is
read as a redirection, so the comparisons there use ``lt`` and ``gt``.

Newton guard test without a spread for post figures
---------------------------------------------------

The guard test compares each figure with and without the guard against the spread that
halving or doubling reltol gives. Its reltol runs were plain ngspice runs of the copied
deck, so a figure from a post script had no spread, and the latch offset failed on a
difference of 0.1 uV. The reltol runs now run the bench's post script as signoff ran it.

Autozero settling short at fast with wcs passives, extracted preamp
-------------------------------------------------------------------

With the preamp extracted, make crossings gave settle_taus of 8.90 at the fast process with
wcs passives (ff, 3.63 V, 125 C), against 9.04 on the schematic preamp and the row's 9. The
extracted devices and the wiring on top and out slow the loop, and the 394 ns p1e high time
of that crossing leaves no margin. The tail grew from 13 to 14 units of 1 uA, which gives
9.37 there and 10.79 hot at low supply.

Planted dummy fault missed once the preamp was extracted
--------------------------------------------------------

The planted fault az_dummy_phase put the autozero dummy's gate on p1e in cells/preamp.spice
alone. With the preamp simulated from its layout, the patched schematic reached no bench,
and the first CI run with the extracted preamp reported the fault as not caught. The slip
is now made in the schematic and in layout/preamp.py alike, as a designer would make it, so
LVS still matches, and the frontend bench's injection row reads -3.3 to -5.6 mV over the
corners.

Every model decision unknown once the threshold code was added
--------------------------------------------------------------

With the threshold code added to the real-number model, every decision was x. The model
tested ``$isunknown({hyst_applied, thr_applied})``, and Icarus 13 returns 1 for such a
concatenation of variables even when every bit is known. Each variable is now tested in its
own ``$isunknown`` call.

Guard test failed on figures at the resolution of a measure
-----------------------------------------------------------

With the code flops added to clkgen, the guard test failed the clkgen and pm benches on
p1ehigh, p1e_high and settle_taus, which the guard moved by one unit in their seventh digit
while halving or doubling reltol moved them by one unit too, and on the phase 2 levels of
the group drives, voltages of about 1.6 nV that moved by 1e-15 V. ngspice keeps a measure's
result to seven significant digits, so no move below one unit there can be judged. The test
now counts a move within that resolution as none, and the clkgen bench reads every drive as
a level of 1, 0 or -1 against 0.9 and 0.1 of VDDA instead of as a voltage that sits at a
rail.

CI over 45 minutes with the threshold set
-----------------------------------------

The first complete CI run with the threshold set (commit a8ac21d, whose fall and level
benches already searched in two passes) took 2772 s against the aim of 45 minutes. The code
flops and group drives of clkgen and the two lvlup cells add 68 transistors to the 239 of
the analog chain. On the fall bench at tt the time points and Newton iterations stayed the
same (37,276 against 37,014 iterations over the first 12 us) while the device load time
grew from 47 s to 63 s, so every chain and whole-circuit clock costs about a third more,
and the 17 level runs added about 2,300 s on one thread. The fall, level and hyst benches
now search each threshold in two passes, 2 mV a clock to the first decision of the new
sign and then 0.5 mV a clock from 2.5 mV back, with the same 0.5 mV step and strobe check
on the figure. At tt the fall run went from 27 clocks and 165 s to 14 clocks and 76 s, a
level run at code 11 from 248 s to 132 s, and the hyst run from the 65 to 67 clocks of that
CI run to 42. The function, step and hyst benches start their stimulus at 11 us instead of
13 us, the function rail moves 40 mV a clock instead of 20, and the step run ends 0.3 us
after its last assertion.

Short autozero window with clkgen drawn
---------------------------------------

The first drawing of clkgen shortened the p1e high time by 15 ns at tt and raised the clock
current by 1.5 uA (clkgen bench on the extraction). The wires on the delay and hold nodes
came to about 5 fF each, on ckd to 13.6 fF and on feed1 and feed2 to 8 fF, because the
clock gate stubs of the starved inverters ran beside their drain stubs and the non-overlap
core sat a stripe away from the gap delays. The non-overlap core now sits directly above
the delay's output inverters and between the two gap delays, each capacitor lies over its
own inverters, and the clock gates of xn6/xp6, xn18/xp18 and xn20/xp20 are contacted on the
rail side. The p1e high time is now 8.9 to 9.4 ns shorter than on the schematic, and about
1.7 fF of each hold net is the capacitor's own top plate and exit.

Unroutable clkgen channel
-------------------------

The first placement of clkgen had no track order for one channel. The PMOS row had drifted
out of line with the NMOS row, and the flops' transmission gates carry p1n and p1i crossed
over, so an NMOS gate and a PMOS gate at one x each needed the track beyond the other's.
Each PMOS gate is now placed over its NMOS partner's gate, and the transmission gates'
clocks are contacted on tracks on the rail side of their rows.

Early release of the drawn power-on reset
-----------------------------------------

The first extraction of the por released reset at 0.7 to 1.7 V of VDDA. Long adjacent
tracks coupled 10 to 13 fF from gain to cmp and to hold, so gain sagged on the ramp and the
Schmitt trigger fired. The row is now grouped by function so that each net stays short, and
gain runs beside VDDA with an empty track on its other side. The same drawing then released
at 2.95 V on the fast 10 us ramp, over the 2.9 V row, because of the wiring on pbias and cmp
(removing pbias's wiring alone was worth 0.18 V, and the release moves about 23 mV for each
fF on cmp). pbias now runs between a VDDA track and a VDDA shield line, xpa sits next to
xcs and xbm beside the bias PMOS, and cmp and mirror run on the highest tracks with an empty
track on each side, which gives 2.836 V. One trial placed the mirror track beside nbias with
5 fF of coupling, and 20% more wiring then released falsely at 2.05 to 2.1 V, so the track
above nbias is kept empty.

Late VDDL sense at ff and 125 C
-------------------------------

At the crossing of ff, 125 C, VDDA 2.97 V and VDDL 1.08 V (make crossings), the extracted
por reasserted reset only when VDDL had fallen to 0.49 V, while the porsense bench holds
reset whenever VDDL is below 0.5 V. xsense still carries the single bias current of xref
at a VDDL of about 0.52 V there, and sense rises slowly through the gate's threshold. A
stronger xkeep did not help. xref now carries 1.3 bias currents, so reset is reasserted at
0.525 V of VDDL at that crossing and first released at 0.994 V at ss, -40 C and VDDA
3.63 V, 86 mV below the least VDDL. Two bias currents put that release at 1.046 V.

Series bias stack
-----------------

Four series PMOS of 50 um were tried for the 200 um xbias of the por, to fold the cell. They
carry 1.5 to 2.2% more current than the single device, most at ff and 125 C, because at
50 um the model is not yet in its long-channel limit, so the single device was kept and the
cell stays a 217 by 29 um strip.

PNP area in the power-on reset
------------------------------

LVS found the nine pnpMPA of the por at 1.4 um2 of emitter against 2 um2 in the schematic.
The kit's PCell draws a 0.7 by 2 um emitter by default, while the model's default area,
which the schematic takes, is 2 um2. The PCell is now drawn at w = 1 um and l = 2 um.

Layout rule slips in the drawn blocks
-------------------------------------

Each of these was found by the kit's DRC on a first drawing and fixed in the script. In
lvlup, the hv PMOS draw pSD 0.18 um beyond their active area, so columns 0.62 um apart left
pSD 0.26 um apart against 0.31 um (pSD.b), and the columns were moved apart. In xdown, a
lone via pad on the output inverter's gate contact was under the Metal1 minimum area
(M1.d) and got a larger pad. In clkgen, the p1 riser passed 0.1 um from a VDDA strap on
Metal3. In the por, staggered resistor columns at 0.85 um brought a poly head within
0.15 um of the next SalBlock (Sal.d) and left 0.04 um notches in pSD and EXTBlock, so the
pitch is 0.9 um and each bank section has one implant rectangle, and ntaps inside
ThickGateOx needed 0.62 um of NWell around them (NW.e1).

Function bench at slow with the drawn por
-----------------------------------------

The first CI run with every block extracted (commit ff662e0) missed the function row at
slow. The bench expected RST_N released at 10.9 us, but the extracted por, slower than its
schematic on the 0.35 us supply ramp, let the sequencer release RST_N one clock later, at
11 us, and the step bench read its release only 0.1 us after that edge. The rail pattern of
the function bench and the step and code change of the step bench now come one clock later,
with every check moved with them.

Planted faults rebuilding the layouts at once
---------------------------------------------

In the same run the planted fault group_a_park_inverted failed to build, which signoff
counts as no catch. Its layout rebuild ran beside that of hyst_drive_inverted, and the
kit's PCell library writes and deletes one fixed file name in the temporary folder when it
loads, so one process deleted the other's file. Each layout script now gives the library a
temporary folder of its own.

Power-on reset release spread by comparator offset
--------------------------------------------------

In a fixed-seed mismatch run of the extracted por, 40 samples at each of tt, slow and fast
with VDDA ramped in 100 us to 2.97 V and held to 500 us (porstart bench), sample 2 never
released reset at any corner, and the others released between 1.88 and 2.94 V. The
detector compares e1 with n2, whose difference moves by only about 37 mV for each volt of
VDDA near the trip, so each millivolt of comparator offset moves the release by about
27 mV. The 2 by 2 um pair and the 0.5 by 2 um mirror gave about 10 mV of offset. Below
about 1.3 V of VDDA at slow the PNPs carry no current and e1 equals n2, so a comparator
waking with offset of the wrong sign could release as the bias came up.

Three designs failed before the one now drawn, each in schematic runs:

- A 8 by 8 um pair and a mirror of 1 by 40 um in strong inversion cut the offset, but the
  mirror's 250 fF of gate let cmp rise on xpa's current before xno conducted, so the
  nominal cell released at 0.6 to 1.5 V of VDDA on 100 us and 1 ms ramps.
- Swapping the mirror, so that cmp rises towards reset as the bias wakes, left xload
  pulling gain up before xcs could hold it, and the cell released at 0.95 V on a 1 ms ramp
  at slow.
- A 4 by 4 um pair and a 1 by 2 um mirror with 2 Mohm source resistors released every
  sample of the 100 us run, but on 10 us ramps samples released at 2.1 V at slow. xbias
  wakes only at 1.9 to 2.1 V of VDDA there, the comparator tail then jumps by 0.8 V, and
  the charge it couples through the pair reaches n2, the higher-impedance input, more
  than e1. A capacitor on pbias alone, which biases the tail early on fast ramps, made
  four samples at fast release at 0.76 V, because the early tail current reached cmp
  before the mirror conducted.

The cell now has a 6 by 6 um pair drawn as two halves each side, a 2 by 2 um mirror with
2.0 Mohm source resistors, and these additions: xrg puts the e1 branch on a tap 4% above
vx, so e1 sits above n2 while the PNPs are off; xcg, with its gate on the mirror, keeps xcs
from pulling gain down until the mirror conducts; and 48 fF from pbias to VSS biases the
comparator early on a fast ramp. xcs is 0.5 by 1 um, so gain falls once cmp is a little
above the mirror, and xrc was lengthened to 162 um to flatten the trip over corners. In
the same mismatch run on the extracted cell every sample releases, at 2.524 to 2.739 V
(signoff sim of porstart with 40 samples), and on 10 us ramps to 2.97 V the same samples
release at 2.475 to 2.905 V. The mirror resistors make the cell 314.4 by 32.9 um.

The first drawing of this cell reasserted reset on a 10 us fall of VDDA only at 1.19 V at
fast, against 1.96 V for its schematic and 1.67 V for the earlier drawn cell. Gain had
36 fF of wiring, 15 fF of it to VDDA, which a falling VDDA drags down while the single
bias current of xload pulls it up. xload now carries two bias currents, which puts the
reassertion on a 10 us fall at 1.66 to 1.94 V over the corners and 1.62 to 1.91 V at the
crossings.
