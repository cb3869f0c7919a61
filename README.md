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

RESULTS_TABLE

## Use

Two commands set everything up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make` | synthesises the sequencer, checks its committed netlist, and runs the whole circuit at the typical corner, printing every decision and RST_N |
| `make test` | runs the tcltest suite and `signoff run` on each configuration in signoff/ |

`signoff` is the project's sign-off command and a tool that the project needs; it is installed
on the machine, not in this repository. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

Tools: ngspice 45 with the kit's OSDI models, Yosys with read_slang, Tcl 8.6 with tcllib, GNU
make, and the IHP SG13G2 kit under PDK_ROOT. CI installs make, tcl and tcllib from Debian and
fails if a tool or the kit is missing.

## Repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the top level resaz.spice, and two generated netlists (sampler.spice from sampler.tcl, seq.spice from seq.tcl) |
| rtl/ | the sequencer, SystemVerilog |
| benches/ | ngspice decks and their Tcl post scripts |
| tcl/ | measurements: raw-file reader, crossings, decisions at the strobe, worst of corners |
| flow/ | the sequencer's Yosys script |
| signoff/ | resaz.toml, the locked limits copy, pending |
| tests/ | tcltest files and the cases they read |
| doc/ | design review, design failures |
