# rousemon

rousemon is a duty-cycled brown-out monitor for the always-on domain of a power-management chip in IHP SG13G2.
It watches a 3.3 V rail and raises FLAG when the rail falls through 2.90 V, within three samples at a 10 kHz
sample rate, and releases it above 3.00 V. Every 100 us a sequencer switches on a megohm rhigh divider, waits
2.5 us for its trim tap to settle and fires a gate-and-bulk-driven dynamic latch comparator against a 0.7 V
reference. The flag is the majority of the last three decisions. The analog blocks are specified at 60 nA on
average.

```
 VRAIL ─┬─ rm_lshift ── GN ─┐
        │                   │  rm_divider (sg13_hv PMOS switch and cascode, rhigh string)
        └───────────────────┴─ Ra ─ T0 ... T15 ─ Rb ─ H ─ Rh ─ VSS
                                      │16               │
 TRIM[3:0] ───────────────── rm_trimmux            rm_hyst ── HYS
                                      │ TAP (about 1 Mohm)
 VREF ── rm_refin ── REFI ──── rm_comparator ── OP/ON ── rm_latch ── DEC
                                      ▲ TAILB, RST, EN      ▲ FIRE
 CLK, START, RST_N ──────────────── rm_seq ── EN, FIRE, HYS, FLAG, DONE
```

## Results

The table below holds the figures at the typical corner (tt, 1.2 V, 27 C, 3.3 V rail), from the schematic with
every analog block as transistors and, in the whole-circuit benches, the sequencer as the kit's standard cells.
No block is drawn yet, so no figure is extracted. Every figure comes from a run at the configuration's
tolerances, on its first run unless the bench printed attempts = 2. The whole-circuit, stress and start figures
come from `.ci/run` on a clean clone of commit 73b2b30, stopped after 42 minutes while the function bench
ran its second run at the fast corner. The sample benches (trim, offset, wake, decide, hyst) and kick changed after
that commit to power up from zero, and their figures come from `signoff sim signoff/rousemon.toml trim offset wake
hyst decide kick` on the committed decks, with `signoff sim ... monitor --corner fast` beside it. The slow and
fast corners are in section 5 of doc/datasheet.rst.

| Row | Figure | Limit | Typical, schematic | Bench |
|---|---|---|---|---|
| threshold | worst error after trim | at most 30 mV | 1.5 mV | trim |
| threshold_mc | worst error after trim, 30 samples | at most 30 mV | 10.7 mV | trim |
| trip | samples to trip | at most 3 | not measured: ngspice stalls (open) | trip |
| no_false_trip | flag assertions | 0 | not measured: ngspice stalls (open) | ripple |
| wake | enable to decision | at most 3000 ns | 2504 ns | wake |
| decision_time | FIRE to DEC, 1 mV | at most 50 ns (slow corner) | 19.36 ns at the slow corner, its only corner | decide |
| offset_sigma | tap-referred sigma, 30 samples | at most 8 mV, stretch 5 mV | 2.75 mV | offset |
| current | VDDA and VRAIL average | at most 60 nA | 33.94 nA | power |
| function_typ | samples in error | 0 | 0 | monitor |
| kickback (stretch) | peak at TAP | at most 1 mV | 40.73 mV | kick |
| hysteresis (own) | release less fall | 90 to 110 mV | 100.5 mV | hyst |
| oxide (own) | largest sg13_hv gate voltage | at most 3.0 V | 2.439 V | stress |
| vdda_lost (own) | rail current, VDDA lost | at most 10 nA | 0.052 nA | start |

## Use

The tools on the machine image are required: ngspice 45, Yosys with read_slang, Icarus Verilog, KLayout with its
Python module, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. signoff's last
line decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure stands in
signoff/pending.

The main job builds the sequencer's transistor netlist from its RTL, and the layouts once blocks are drawn:

    make

The tests run the project's pytest cases and then `signoff run` on every configuration in signoff/, and print
the open items:

    make check

The corner crossings that CI leaves out (section 5 of doc/design_notes.rst) run with `make crossings`, and
layout/rules.py measures the latch-up tie distance and the wide-line spacing of a drawn block's GDS.

CI runs `.ci/run`, which installs pytest (and KLayout's Python module where it is missing) and calls
`make check`.

## Layout of the project

| Folder | Holds |
|---|---|
| circuit/ | one SPICE subcircuit a block, rousemon_core.spice and rousemon.spice above them |
| rtl/, tb/ | the sequencer and its self-checking testbench |
| flow/ | synthesis script and the writer of the sequencer's SPICE netlist |
| benches/ | ngspice decks, the runner shared by the command benches, the sample searches and the flag scoring |
| layout/ | the project's own check of two of the kit's rules; one script a drawn block, when drawn |
| signoff/ | the configuration, the copied limits, the open items, and crossings/ for the crossings outside CI |
| tests/ | pytest cases of the measurement code, test inputs and planted faults |
| doc/ | datasheet, design review and design notes |
