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

The table below holds the figures at the typical corner (tt, 1.2 V, 27 C, 3.3 V rail) from `.ci/run` on a clean
clone of commit c7d3bc6, 8 cores and an empty HOME, which passed in 2063 s, over the 30 minutes that CI aims at
(design notes, item 4.29). The clean-clone run of 30921d4, which takes the offset from the trim bench, gave every
figure of the table again and passed in 1014 s on a faster machine (design notes, item 4.30). The comparator, the
latch, the trim mux and the hysteresis switch are drawn and simulated from their extraction, the divider, level
shifter and reference replica are schematics with estimated wiring, and the whole-circuit benches hold the
sequencer as the kit's standard cells. Every figure comes from a run at the configuration's tolerances, and every
command run got through on its first run. The slow and fast corners, the model beside the transistors and the
sequencer's figures are in sections 8 to 10 of the datasheet.

| Row | Figure | Limit | Typical | Bench |
|---|---|---|---|---|
| threshold | worst error after trim, 1.2 V and 27 C and the four supply and temperature corners | at most 30 mV | 4.0 mV | trim |
| threshold_mc | worst error after trim, 30 samples | at most 30 mV | 11.9 mV (sample 26) | trim |
| trip | samples to trip, 3.00 to 2.80 V over 12 samples (a slower fall trips later) | at most 3 | 3 | trip |
| no_false_trip | flag assertions | 0 | 0 | ripple |
| wake | enable to decision | at most 3000 ns | 2508 ns | wake |
| decision_time | FIRE to DEC, 1 mV | at most 50 ns (slow corner) | 31.20 ns at the slow corner, its only corner | decide |
| offset_sigma | tap-referred sigma at the untrimmed point, 30 samples | at most 8 mV, stretch 5 mV | 2.88 mV (trim bench, CI run of 30921d4) | trim |
| current | VDDA and VRAIL average | at most 60 nA | 29.53 nA | power |
| current_corners, current_hot (own) | the same at every corner, and at 105 C | at most 60 nA | 51.61 nA at the fast corner, 35.90 nA at 105 C | power |
| function_typ | samples in error | 0 | 0 | monitor |
| model_agree | model less transistors, untrimmed threshold | at most 10 mV | 3.75 mV | model |
| logic_bench, logic_reset | failed checks, unknown outputs, RTL and gates | 0 | 0, 0 | seq_tb |
| logic_route | routing violations | 0 | 0 | seq_flow |
| logic_setup, logic_hold | worst slack, slow and fast, 5% derate | at least 0 | 299.10 ns, 0.084 ns | seq_flow |
| logic_power (reported) | sequencer power at 10 kHz | none | 55.6 nW | seq_flow |
| kickback (stretch) | peak at TAP, good-rail decision at a 2.90 V rail (a low-rail decision kicks more) | at most 1 mV | 39.50 mV | kick |
| kick_early (own) | TAP less REFI, 10 ns before to 2 ns after FIRE | at most 1 mV | -0.27 mV | kick |
| settle_diff (own) | TAP less REFI before FIRE, second sample | at most 200 uV | 22.9 uV (183.9 uV at slow) | settle |
| hysteresis (own) | release less fall | 90 to 110 mV | 99.3 mV | hyst |
| trim_range (own) | untrimmed threshold of the model | 2.78 to 3.02 V | 2.9005 V | model |
| oxide (own) | largest sg13_hv gate voltage, VDDA up before the rail rises (over 3.0 V at the fast corner when VDDA rises with the rail up, not benched) | at most 3.0 V | 2.358 V | stress |
| vdda_lost (own) | rail current, VDDA lost | at most 10 nA | 0.0554 nA | start |

## Use

The tools on the machine image are required: ngspice 45, Yosys with read_slang, Icarus Verilog, KLayout with its
Python module, OpenROAD with its flow scripts in $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, and
`signoff`, the project's sign-off command. signoff's last line decides: only `SIGNOFF PASS` is signed off, and
`SIGNOFF OPEN` means that every failure stands in signoff/pending. The plots need matplotlib
(`python3 -m pip install matplotlib==3.9.2`).

The main job simulates the whole monitor at the typical corner, drawn blocks extracted, on a rail that falls
from 3.3 to 2.75 V through 2.90 V and recovers to 3.15 V over 16 samples. It prints FLAG sample by sample
beside the rail at FIRE and draws the trip sequence in build/monitor/trip_typ.png. It took 8 minutes on one
core beside other runs.

    make

The tests run the project's pytest cases and then `signoff run` on every configuration in signoff/, the drawn
blocks' own configurations side by side at the lowest priority beside the whole monitor's, and print their logs
and the open items:

    make check

`make all` builds the sequencer's transistor netlist and the GDS of the four drawn blocks. `make curves`
sweeps the threshold over supply and temperature and the decision time over overdrive for the datasheet's
plots and finds the earliest FIRE that still decides rightly, and `make crossings` runs the corner
crossings that CI leaves out (design notes, section 5).
`make rules` runs layout/rules.py, which measures the latch-up tie distance and the wide-line spacing of every
drawn block's GDS (CI runs it), and `make pictures` redraws the layout pictures in doc/. `make model-tb` runs
the behavioural model's testbench, and `make seq-tb-both` the sequencer's at RTL and on its gates.

CI runs `.ci/run`, which installs pytest (and KLayout's Python module where it is missing), checks that
ngspice, Yosys, OpenROAD, Icarus Verilog, KLayout, Magic, Netgen and signoff are present, and calls
`make check`.

## Layout of the project

| Folder | Holds |
|---|---|
| circuit/ | one SPICE subcircuit a block, rousemon_core.spice and rousemon.spice above them |
| model/ | the Python model of the trip point and its spread |
| rtl/, tb/ | the sequencer, the behavioural model of the whole monitor, and their self-checking testbenches |
| flow/ | synthesis script, the writer of the sequencer's SPICE netlist, and the sequencer's run through the kit's OpenROAD flow |
| benches/ | ngspice decks, the runner shared by the command benches, the sample searches and the flag scoring |
| layout/ | one KLayout script a drawn block, and the project's own check of two of the kit's rules |
| signoff/ | the whole monitor's configuration, one configuration a drawn block, the copied limits, the open items, and crossings/ and curves/ for the runs outside CI |
| tests/ | pytest cases of the measurement code, test inputs and planted faults |
| doc/ | datasheet, design review, design notes, and the scripts that draw its pictures |
