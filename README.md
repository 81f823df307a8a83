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
No block is drawn yet, so no figure is extracted. Each figure was made by
`signoff sim signoff/rousemon.toml BENCH --corner typ` (the offset row with `--samples 30`), one bench at a time;
the slow and fast corners are in section 5 of doc/datasheet.rst, and the open items in signoff/pending.

| Row | Figure | Limit | Typical, schematic | Bench |
|---|---|---|---|---|
| threshold | worst error after trim | at most 30 mV | TRIM_TYP | trim |
| trip | samples to trip | at most 3 | TRIP_TYP | trip |
| no_false_trip | flag assertions | 0 | RIPPLE_TYP | ripple |
| wake | enable to decision | at most 3000 ns | WAKE_TYP | wake |
| decision_time | FIRE to DEC, 1 mV | at most 50 ns (slow corner) | DECIDE_TYP (DECIDE_SLOW at slow) | decide |
| offset_sigma | tap-referred sigma, 30 samples | at most 8 mV, stretch 5 mV | OFFSET_MC | offset |
| current | VDDA and VRAIL average | at most 60 nA | POWER_TYP | power |
| function_typ | samples in error | 0 | MONITOR_TYP | monitor |
| kickback (stretch) | peak at TAP | at most 1 mV | KICK_TYP | kick |
| hysteresis (own) | release less fall | 90 to 110 mV | HYST_TYP | hyst |
| release (own) | rising threshold | 2.97 to 3.03 V | REL_TYP | hyst |
| oxide (own) | largest sg13_hv gate voltage | at most 3.0 V | VOX_TYP | stress |
| vdda_lost (own) | rail current, VDDA lost | at most 10 nA | LOSS_TYP, open | start |

## Use

The tools on the machine image are required: ngspice 45, Yosys with read_slang, Icarus Verilog, the IHP SG13G2
kit under $PDK_ROOT, and `signoff`, the project's sign-off command. signoff's last line decides: only
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure stands in signoff/pending.

The main job builds the sequencer's transistor netlist from its RTL:

    make

The tests run the project's pytest cases and then `signoff run` on every configuration in signoff/, and print
the open items:

    make check

CI runs `.ci/run`, which installs pytest and calls `make check`. Its wall time on 8 cores was CI_TIME for the
whole run, nearly all of it in `signoff run`.

## Layout of the project

| Folder | Holds |
|---|---|
| circuit/ | one SPICE subcircuit a block, rousemon_core.spice and rousemon.spice above them |
| rtl/, tb/ | the sequencer and its self-checking testbench |
| flow/ | synthesis script and the writer of the sequencer's SPICE netlist |
| benches/ | ngspice decks, the sample-by-sample benches and the flag scoring |
| signoff/ | the configuration, the copied limits and the open items |
| tests/ | pytest cases of the measurement code, test inputs and planted faults |
| doc/ | datasheet, design review and design notes |
