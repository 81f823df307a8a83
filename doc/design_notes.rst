.. ------------------------------------------------------------------------------
.. design_notes.rst  design failures met and their fixes
.. ------------------------------------------------------------------------------

rousemon design notes
=====================

Each figure in these notes comes from the schematic, from a run of one bench at the corner named
(`signoff sim signoff/rousemon.toml BENCH --corner CORNER`, or a copy of its deck run by hand with ngspice) made
while the design was under way, unless the item says that it comes from the extraction of a drawn block
(items 1.8 to 1.12, 2.14, 4.17 to 4.29 and sections 6 and 7, each naming its run). Section 7 holds the only
figures from the model. The comparator's figures before item 1.7
come from its own development decks with an rhigh stand-in for the divider.

1. Comparator
-------------

1.1 Tail switch gate kick
   A 1.5/2 um tail switch pulled the tail node down by 0.25 V at FIRE through its gate charge, and both inputs
   by 86 mV. The switch is now 0.6/0.8 um, the same W/L with a sixth of the gate area.

1.2 Input pair too slow at the slow corner
   A 12/0.13 um pair needed about 50 ns to integrate at ss, 1.08 V and -40 C. The PMOS threshold falls with
   channel length, so at the slow corner a 0.3 um channel passes 3.4 times the current at 0.33 V of source-gate
   voltage (257 against 76 nA per 10 um) while passing less at the fast corner (25 against 57 uA). The pair is
   now 8/0.3 um.

1.3 Cross-coupled NMOS threshold
   At L = 0.13 um the cross-coupled NMOS threshold is 0.415 V at the slow corner against 0.29 V at 0.5 um, and
   integration lasts until the rising side reaches it. The cross-coupled pair is now 1/0.5 um.

1.4 Common-mode step at FIRE
   The pair's channel and source-well junction couple about 45% of the tail's step into the megohm inputs:
   95 to 120 mV at the typical corner and 44 mV at the slow one, even with the keeper. A 30 fF MIM capacitor on
   each input halves the step to 47 and 28 mV, and the slow 1 mV decision fell from 31 to 23 ns.

1.5 Winner slows itself
   The winner's drain-well junction lifts its own input by up to 40 mV during regeneration, so at the slow
   corner the winning output crawls near 0.55 V. Output inverters with a 0.55 to 0.6 V threshold cost about
   13 ns. Their threshold is now about 0.44 V (0.15/0.5 and 0.3/0.5 um), which also cuts their crowbar current
   to 2.5 uA.

1.6 Clear race
   With RST returning two gates after TAILB, DEC was latched only 0.16 to 0.4 ns before the winner's inverter
   recovered. A kit delay cell in the RST return now gives 0.6 to 1.0 ns of margin at every corner.

1.7 Keeper current
   A 0.15/40 um keeper drew 90 nA while EN was high. With the input capacitors in place a 0.15/80 um keeper
   (48 nA) costs only about 1 ns at the slow corner.

1.8 Cut and reset raced the decision latch
   With the drawn comparator, the tail cut and the reset raced the decision latch at the slow corner. The cut
   came from the output inverters alone, through a NAND of OPB and ONB, so when the winner passed 0.44 V the
   tail was cut at once and the winner stopped near 0.47 V. RST then cleared it one delay cell later, before
   the decision latch had flipped, and DEC kept its old value (comparator bench at 24 mV, extracted
   comparator, `signoff sim signoff/rm_comparator.toml comparator --corner slow`). Holding the tail on for one
   delay cell after the cut got the 24 mV case through (14.7 ns) but not the 1 mV decide bench. The cut is
   now taken from the decision latch: a side counts as decided only when its inverter output is low and the
   latch holds the matching result (two NOR gates and a three-input NOR in place of the NAND). The 24 mV case
   then gives 14.7 ns at the slow corner with the extracted comparator, and the latch's own row is met.

1.9 Balanced outputs at 1 mV with the drawn comparator at the slow corner
   With the drawn comparator and the latch's schematic in the whole core, the decide bench at the slow corner
   found no correct decision at 1 mV of tap overdrive. After a sample decided 4.5 mV the other way, both
   outputs rose to about 0.385 V and stayed there for more than 300 ns with the tail on, so DEC kept its old
   value. At FIRE the tail's step lifts TAP and REFI by about 24 mV, and TAP less REFI swung by about 2.3 mV
   in the first 20 ns, through zero, before it settled back near -1.3 mV. The same comparator alone, fed
   through 1 Mohm from ideal sources with the latch's inverters as load, resolves 1.36 mV in under 50 ns. In
   the whole core, taking out the extracted coupling of each input to its own output (0.66 fF), or of each
   output to the tail (1.45 fF, or half of it), let it decide, and neither a wider nor a shorter
   cross-coupled NMOS did (hand runs of the decide deck, slow corner). With every drawn block extracted, the
   latch of item 1.8 and the replica's estimates set to the drawn mux, the decide bench gave 20.46 ns in the
   clean-clone CI run of commit e2cd028 (trip point 2.8999 V). The margin at the slow corner is small: the
   extracted coupling adds to the winner's own drain-well feedback into its input (item 1.5), and a layout
   that keeps the tail track further from the drain tracks would restore some of it.

1.10 Keeper turn-on pulled the tail below ground
   The keeper's channel forms when ENB falls at EN, and it took its charge from the tail, which floated
   between samples. At the slow corner the drawn comparator's tail fell from 0.09 to -1.40 V just after EN and
   REFI dipped by 80 mV (a copy of the settle deck run by hand with ngspice, extracted), so up to 2.1 V stood
   across the thin oxide between an input gate and the tail. Two cures were tried on the schematic at the slow
   corner. A keeper with its gate on VSS behind a short switch on ENB kicked REFI as hard (-146 mV), because
   the long channel still formed from both ends. A slower ENB edge (a 0.15/8 um pull-down) cut the dip to
   -42 mV, but left the tail floating. XM11, an NMOS 0.15/0.13 um from the tail to VSS on ENB, now holds the
   tail at 0 V between samples and sinks the keeper's charge while ENB passes between the two devices'
   thresholds. The tail stops at -0.56 V, REFI dips by 33 mV instead of 150 mV and VREF by 0.034 mV instead
   of 0.31 mV (`signoff sim signoff/rousemon.toml settle --corner slow --schematic`, on copies of the tree).
   TAP less REFI on the second sample was 174.5 uV from its final value before the change and 177.9 uV after
   it in those runs. What remains 2.5 us after EN is the divider's own settling (TAP 112 uV below its final
   value) and a slow fall of REFI (62 uV), not the keeper.

1.11 Replica loaded REFI more than the mux loads TAP
   The replica mux in rm_refin carried no junction areas, so the kit took its diffusions as unshared, and its
   wiring estimates were the drawn mux's node totals, all to ground. In the kick deck at the typical corner TAP
   less REFI moved by +1.21 mV from 10 ns before FIRE to 2 ns after it, out of a 41 mV common-mode step. With
   the drawn mux's junctions on the replica (leaf side unshared, root side shared, from its extraction) it
   moved by +0.99 mV, and 1 fF more on TAP or on REFI changed that by -0.38 or +0.33 mV, so about 2.6 fF of
   REFI's load had no twin on TAP. It is the coupling between neighbours on the selected path (T8 to A4, A4 to
   B2, B2 to C1 and C1 to TAP, 0.33 to 0.34 fF each). Those nodes move together, so the coupling adds no load,
   but the estimates had counted it to ground on both of its nodes. On the replica's code-8 path it is now four
   coupling capacitors, with the rest of each total to ground, and the change reads +0.60, +0.45 and
   -0.67 mV at typical, slow and fast (`signoff sim signoff/rousemon.toml kick`, comparator and mux extracted
   from their layouts before item 6.5, no wiring estimates between blocks). The row kick_early now holds it to
   1 mV at every corner. With the layouts of item 6.5 and the wiring of item 1.12 it reads -0.27, -0.18 and
   +0.72 mV (clean-clone CI run of c7d3bc6).

1.12 Wiring between blocks
   The extracted blocks were joined with no wiring. rousemon_core now carries estimates on every net between
   blocks, about 0.1 fF/um of Metal2 over the routes that a floor plan of the core would need: 1.5 fF on OP,
   ON, TAILB and RST, 2 fF on TAP, REFI and DEC, and 0.4 fF from TAILB to each of OP and ON, since TAILB enters
   the comparator on its axis between them. The decide bench at the slow corner, with every block extracted
   from its layout of item 6.5, gives the figures in the table below (`signoff sim signoff/rousemon.toml decide
   --corner slow`, on copies of the tree for the first and third lines).

   ===============================  ============  ==========
   Wiring between blocks            Trip point V  Decision ns
   ===============================  ============  ==========
   none                             2.8971        28.50
   every estimate                   2.8971        31.20
   estimates on OP alone            2.9164        30.43
   ===============================  ============  ==========

   With 1.9 fF on OP and nothing on ON the trip point moves by 19.3 mV, 4.7 mV at the tap, so the routes of the
   outputs and of TAILB must stay mirror images when the core is drawn. The decision time at the slow corner
   was 21.95 ns with the latch of kit cells (clean-clone CI run of 66816f4). Since then the latch has become
   thick-oxide (item 2.13), the tail has gained its clamp (item 1.10) and the replica its couplings (item 1.11).
   Together they cost 6.5 ns, and the estimates 2.7 ns more.

2. Source side
--------------

2.1 Diode stops in their own wells
   With the level shifter's diode-connected stops in wells of their own, GN and GNB crept down to 0.2 to
   0.45 V, which put more than 3 V across the divider switch's oxide at a 3.6 V rail. Both diodes now sit in
   the VRAIL well, whose body effect stops GN near 1.1 to 1.2 V.

2.2 Floating drain of the idle leg
   The drain of the idle leg's diode floats up towards VRAIL, so the NMOS driven by EN would have seen 3.2 to
   3.6 V. An sg13_hv NMOS cascode with its gate on VDDA now sits in each leg.

2.3 Cascode overstress while a leg turns on
   The cascode still saw 3.18 to 3.19 V at the fast corner as its leg turned on, because its source fell before
   the diode drain. Each leg now ends in an inverter on VDDA whose LV PMOS lifts the cascode source to VDDA while
   the leg is off, and a 100 fF LV MOS capacitor slows its fall, which gives 2.84 V.

2.4 GNB undershoot
   The falling GN coupled into GNB through the pull-ups' gate capacitance and took it down to about 0.5 V, which
   put 3.1 V across the oxide of the GN pull-up. Smaller pull-ups (0.3/1.5 and 0.15/2 um) and a slower
   pull-down bring the worst oxide voltage to 2.82 V.

2.5 Pull-down too weak
   NMOS pull-downs of 1/2 or 0.5/1 um did not flip the shifter at the typical and slow corners. They are now
   1/1.2 um, and GN falls in 79 ns at the slow corner.

2.6 Tap not settled at the slow corner
   With 0.5/1 um mux gates the tap still held 0.40 mV of error at 2.5 us at the slow corner (time constant
   325 ns). The gates are now 0.3/0.13 and 0.6/0.13 um, matched in rm_refin, and the tap wiring estimate is
   1 fF, which leaves 77 uV (time constant 253 ns).

2.7 VDDA lost while EN is high
   The shifter held GN low when VDDA was lost during a sample, because both pull-down legs turned off and the
   cross-coupled pull-ups kept the last state; the rail then fed the divider (641 nA at the typical corner
   before the divider's idle hold of 2.10, 1398 nA with it). A loss sense now raises LOST and VCB from LOWER,
   the lower of GN and GNB, once VDDA is gone, and the GNB leg conducts through its cascode (gate on VCB) and
   an NMOS gated by LOST. Three attempts are recorded here. An NMOS from XB to YB gated by LOST had 2.97 V
   from gate to drain at the typical corner in normal operation, because LOST is 0 V while the idle drain sits
   near the rail, so the flip now goes through the cascode itself. The sense PMOS in the VRAIL well left VCB
   near 0.6 V through body effect and GN rose in 295 ns instead of 47 ns, so the three PMOS share a well on
   VCB. At 0.3 um the devices on GN and GNB raised the worst oxide at the fast, low-supply crossing from
   2.896 to 2.963 V through their gate charge; at 0.15 um it is 2.926 V. With the fix the start bench gave
   0.052 / 0.040 / 0.340 nA after the loss at typ / slow / fast (`signoff sim ... start`, schematic).

2.8 Level shifter stuck after a cold power-up
   Started from zero, as on the chip, the shifter's idle node GNB stayed near 0 V, below its diode stop, so
   the pull-up MPG was fully on when EN rose. At ss, 1.08 V and -40 C the pull-down leg could not overcome it,
   GN never fell, the divider never switched on and every sample tripped. The pull-ups are now 0.15/6 and
   0.15/12 um, weak enough that a leg wins against a fully-on pull-up at the slow corner; trip at the slow corner
   then met its row. The longer pull-ups coupled the falling GN into GNB through their gate area, which dipped
   to 0.28 V at the fast corner and put 3.32 V across MPG's oxide. A MOS capacitor on each node to VRAIL now
   holds the dip. With equal capacitors the shifter lost its power-up skew, and a rail rising with VDDA at 0 V
   switched the divider on (616 nA at the fast corner); with GNB's capacitor to VSS instead, GNB stayed near
   0 V after power-up and put 3.07 V across MPG's oxide at the typical corner. GN's capacitor is now 2/2 um and
   GNB's 1/1 um, both to VRAIL, which keeps the skew and gives a worst oxide voltage of 2.91 V at the fast
   corner. The stress bench now starts from zero as well.

2.9 Cascode overstress at low supply
   At ff, 105 C, VDDA 1.08 V and a 3.6 V rail the cascode XMCG reached 3.024 V from drain to source, because it
   pulls its drain only once its source is a threshold below VDDA. Doubling CYG gave 2.969 V and a 2 um
   cascode 2.992 V. A 10 fF MIM capacitor from each idle diode drain to its cascode source gives 2.487 V
   (`signoff sim ... stress --corner fast --at vdd=1.08`, schematic).

2.10 Divider midpoint set by leakage
   Between samples the node MID between the off switch XMS and its cascode XMC was set only by fA of leakage,
   which left the matrix near singular. An sg13_hv NMOS (0.15/2 um) from MID to VDDA, gated by GN, now holds it
   at VDDA while the divider is off.

2.11 Overstress with VDDA lost
   With VDDA at 0 V and the rail up, XMCG saw up to 3.51 V from gate to drain at the fast corner (2.97 V at
   typ), and XMS, XMC and XMM in the divider 3.3 to 3.6 V, from a scratch deck of the start sequence followed
   by a return of VDDA and a second sample. The stress bench now ends with VDDA lost for 10 us with the rail
   up, so the oxide and drain rows hold that state (section 2.12).

2.12 Divider and cascode held up with VDDA lost
   XMM held MID at VDDA, so with VDDA lost MID fell to 0 V and XMS had the rail across it. XMM now ties MID to
   LOWER, the level shifter's low stop near 1.1 V, which is a new port of rm_lshift and rm_divider. That alone
   let XMC, whose gate was on VDDA, drain LOWER through the divider string: GNB followed it to 0.05 V and the
   pull-ups saw 3.55 V. XMC's gate is now on LOWER too, which keeps it off with MID at LOWER. For XMCG, a gate
   on VCB (LOWER with VDDA lost) was tried first: the GN leg then conducted into VDDA through the channel of
   XMKG, GN fell to 1.8 V and the rail drew 2.35 uA at the fast corner. The GN leg now has two cascodes in
   series, 2/0.6 um each: the lower on VDDA is off with VDDA lost, and the upper on VCB holds the idle diode
   drain. At the fast corner the worst oxide figure fell from 3.46 to 2.76 V and the worst drain figure to
   2.76 V, with vdda_lost 0.23 nA, and GN still falls in 17.9 ns (21.8 ns before); at the slow corner 1.75 and
   2.29 V, with GN falling in 114 ns as before (`signoff sim ... stress` and `start`, schematic).

2.13 Hot leakage of the idle blocks
   The current row was held at the typical corner alone. At the fast corner the power bench read 237.2 nA, and
   at tt, 1.2 V and 105 C 67.5 nA. A deck of the core alone with one VDDA source a block, EN and FIRE low
   (schematic, by hand with ngspice) put the idle current at the fast corner at 114 nA in the latch, 45.8 nA in
   the level shifter, 19.5 nA in the mux's select inverters and 11.9 nA in the hysteresis buffer, against
   1.5 nA in the comparator and 0.6 nA in the replica. In the level shifter 38 nA of it was gate current of the
   thin-oxide MOS capacitor XCYG (4/2 um), whose gate sits at VDDA between samples, and 4.7 nA the off XMKB.
   A longer channel does not cure the thin-oxide NMOS in this kit: at ff and 105 C it passes 3.7 nA/um off at
   0.13 um, 19.7 at 0.3 um and 25 at 0.5 um, while the PMOS falls from 8.2 to 0.43 nA/um between 0.13 and
   1 um. sg13_hv devices pass 0.03 to 0.06 nA/um. The latch's logic, the mux's select inverters, the
   hysteresis buffer and the level shifter's EN inverter are now sg13_hv transistors, the output inverters'
   NMOS reach VSS through an sg13_hv foot on FIRE, XCYG and XCYB are 100 fF MIM capacitors and XMKG and XMKB
   are 0.5/1 um. The idle current at the fast corner fell to 8.5 nA in the same deck (level shifter 0.50, mux
   2.35, hysteresis 0.09, comparator 1.48, replica 0.64, latch with its DEC load 3.44 nA), and the power bench
   on the schematic gave 29.17 nA at typical, 19.34 at slow, 51.25 at fast and 35.53 at typical with 105 C.
   The power bench now runs the core with EN and FIRE from kit buffers at the sequencer's timing instead of
   the whole monitor, since the sequencer's power is the flow's figure: at the fast corner it gave 51.25 nA
   against 51.42 nA from the whole monitor (schematic) in 8 s instead of 82 s. Its rows current_corners and
   current_hot hold 60 nA at every corner and at typical with 105 C.

2.14 What a sample puts back on the reference
   REFI's kick at EN reaches VREF through the replica string, and the 20 kohm and 2 pF of the bench's reference
   source turn it into a dip of VREF. With the floating tail of item 1.10 VREF fell by 0.37 mV 90 ns after EN and
   rose by 0.24 mV at 0.55 us at the typical corner (settle bench, schematic). With XM11 the settle bench reads a
   fall of 0.039, 0.045 and 0.030 mV and a rise of 0.144, 0.121 and 0.179 mV between EN and FIRE at typical, slow
   and fast (extracted, clean-clone CI run of c7d3bc6). A reference of higher source impedance scales the dip,
   and the datasheet states the source that the figures assume.

3. Sequencer
------------

3.1 Wrong count with no error
   With ngspice's default trapezoidal integration and a 5 ns step, the sequencer's step counter counted 0, 1,
   3, 0, so the first sample had no FIRE. The same edge is right with a 1 ns step, with gear integration or with
   reltol of 1e-4; gear alone stopped with "timestep too small". Every simulation now runs with
   method=gear and reltol=1e-4, set once in the sign-off configuration.

3.2 HYS and FLAG on one net
   Yosys joins HYS and FLAG into one net, which cannot appear twice in a SPICE port list. The synthesis script
   now puts a buffer on HYS.

3.3 Unknown pin directions
   Yosys's check reported outputs without drivers because it did not know the kit cells' pin directions. The
   script reads the typical Liberty with read_liberty -lib first.

3.4 Time parameters read as zero
   Icarus 13 read a time literal in a parameter port list (20ns) as 0, so the behavioural model of the monitor
   decided at FIRE with no delay. Its times are now plain reals in ns.

3.5 Power grid of a small core
   The first floorplan of the sequencer in the kit's OpenROAD flow, a 40 um core, stopped in the platform's
   power grid with PDN-0185, because its TopMetal1 stripes did not fit. The core is now 60 um in a 95 um die,
   which keeps the platform's 17.5 um margin for the rings.

3.6 Flop activity in the power figure
   OpenSTA's own estimate gave EN 9.3e5 transitions per second against about 2e4 in use, since it knows
   nothing of the gated clock. The power script sets every flop output and input to 0.4 transitions per
   20 us, the period that has the same average clock rate as five cycles in each 100 us sample, and the clock
   is declared at that period because OpenSTA refuses an activity on a clock port. FLAG and the vote history
   change less often, so the figure is an upper bound.

3.7 OpenSTA's corner option
   The flow's timing script stopped on report_checks -corner, which OpenSTA 3.1 no longer takes. It selects
   the corner with -scenes, while define_corners still declares them.

3.8 A report cut short
   A timing report that ends inside a path simply loses that path's slack line. The flow bench counts the
   paths and the slack lines of each report and fails where they differ.

4. Benches
----------

4.1 Maximum step equal to the print step
   A 104 us deck with `.tran 1n` ran for six minutes, because ngspice takes the print step as the largest
   step. Every deck now gives its largest step explicitly (0.5 us through idle time, 50 ns where the 1 MHz
   ripple runs).

4.2 Decision depends on the time step
   A sample 0.8 mV above the threshold gave opposite decisions with a 0.25 us and a 50 ns largest step, and the
   finer answer held down to 1 ns. The sample benches now run with a 50 ns largest step, which also converged in
   fewer iterations; a bisection with 0.25 us steps had put the threshold 1.1 mV low.

4.3 Kit cells missing from a command bench
   A command bench's netlist holds only the cells listed in its bench entry, so the drivers' kit cells were
   unknown to ngspice. The sample benches now list sg13g2_buf_1 and sg13g2_inv_1 among their cells.

4.4 Timestep too small in the monitor bench
   The first monitor run stopped 2.312 ms in with "timestep too small" at the rail node, which was fed from an
   ideal source through 10 ohm alone. The whole-circuit benches now put 100 pF of decoupling on the rail, as a
   board would, and the run completed.

4.5 Probing a port of an inner cell
   Probing a subcircuit's port by its inner name made a floating node and broke the operating point, ngspice
   refused v(a,b) inside max and min measures, and with a .control block the .meas lines ran twice. The stress
   bench probes each node by its name in the level above and uses plain .meas lines with par().

4.6 Operating point of the whole circuit at the slow corner
   At ss, 1.08 V and -40 C the operating point of the whole monitor failed through gmin and source stepping,
   although the analog core and the sequencer each converged alone. A 1 Tohm shunt from every node to ground
   (rshunt) made it converge, but it also pulled the level shifter's idle node GNB from its diode stop near
   1.2 V down to 0 V, after which the shifter no longer flipped at the slow corner and every sample tripped.
   The shunt was dropped. The operating point also failed with the rail at 0 V, and runs that ramped every
   supply from 0 V stalled near 0.4 V at the slow corner, in the sequencer's cells. The whole-circuit benches
   now keep VDDD and the bench drivers' supply up, with the sequencer in reset, and power the analog blocks up
   from zero, VDDA in 20 ns and the rail in 1 us. That operating point converges, and the level shifter powers
   up as it would on the chip.

4.7 Repeated sources and the time step
   Whole-circuit runs stopped with "timestep too small" at clock edges of the sample requests: at 2.2 to 2.5 ms
   with PWL sources repeated by r=0, and at 113 and 310 us with periodic PULSE sources. Both compute each
   repeated edge from the period. The requests are now one PWL source each with every edge written out for
   30 samples, typed by benches/requests.py.

4.8 Current tolerance
   A trim sample at ff, 1.08 V and -40 C, 1.5 mV from the threshold, stopped with "timestep too small" 6.7 ns
   after FIRE, with a 50 ns and with a 20 ns largest step alike. With abstol raised from 1 pA to 10 pA it ran
   through; so did trapezoidal integration and a reltol of 1e-3. Every simulation now runs with abstol=1e-11,
   which leaves at most 10 uV of error on a 1 Mohm node.

4.9 Runs that still stall
   Even with written-out edges and abstol of 10 pA, whole-monitor runs stalled now and then, at the clock and
   request edges. The fallbacks that loosened abstol and reltol were removed, because a trim deck that stalled
   at reltol 1e-4 latched a trip at 1e-3. The stall was reproduced on the sequencer alone with the bench's
   buffers on CLK, START and RST_N (16 us, two seconds a run) and counted over 36 runs of process (ss, tt,
   ff), temperature (-40, 27, 105 C) and step settings: 2 stalls with the bench's 1 ns request edges, 14 with
   5 ns edges, 8 with 5 ns edges and 2 fF of estimated wiring on every sequencer net, and 16 with trapezoidal
   integration. Every stall came in the first nanoseconds of an edge, mostly at -40 and 27 C, and ngspice
   named a node of a bench buffer whose input did not move. A shunt of 1e13 ohm on every node (12 of 36),
   psp103 without its NQS module, sparse or KLU, tighter reltol, abstol or vntol did not cure it, and with
   the truncation-error test made ineffective (a diagnosis only) 6 of 36 still stalled, so the time step
   fails on Newton iterations, not on truncation error. The cause is not found. The 1 ns edges and the
   sequencer netlist without wiring estimates were kept, being the fewest stalls measured. Every run now keeps
   the configuration's tolerances, and a run that stalls or loses its operating point is run once more with
   half its largest step, at most; each bench prints attempts.

4.10 Start bench stalled at the slow corner
   The start bench stopped with "timestep too small" at 40.4 us at the slow corner, while VDDA rose over 1 us
   from 0 V. VDDA, the bench drivers and the reference now step up and down in 20 ns, and the bench runs through
   the retrying command as well.

4.11 Delay measure written wrongly
   The delay measures of the decide and wake benches were written as `trig v(x)=0.6`, which ngspice rejects, so
   every decide run failed with no figure. They now use `trig v(x) val=0.6`, built by one function that a pytest
   case checks against two PWL edges 7 ns apart.

4.12 One session a search
   Each sample search (trim, hyst, offset, decide, wake) now runs all its transients in one ngspice session in
   pipe mode, stepped by alterparam and reset, with the supply and temperature of each point set in the
   session. A trim run at the typical corner took 61 transients in 359 s on a loaded machine, against 74
   separate runs before. A single-sample step stops the transient before the first EN falls.

4.13 Operating point of the sample deck with the loss sense
   With the level shifter's loss-of-VDDA sense in place, the sample deck, which started from an operating point
   with every supply up, lost that operating point at the typical corner in both of its runs, in the clean-clone
   CI run of commit 73b2b30: trim, wake and hyst gave no figure there, and 5 of 30 mismatch samples of trim and
   offset failed alike. The kick deck failed the same way. Both decks now power the analog blocks up from zero,
   VDDA in 20 ns and the rail in 1 us, as the whole-monitor decks do, and the first sample starts at 2 us.

4.14 Runs that needed a second run
   In the runs that the README's results name, five simulations needed their second run, each with half the
   largest step, and each got through it. Three trim mismatch samples at the typical corner (2, 10 and 28)
   stalled 6.5 to 10.7 ns into a FIRE edge, and the slow decide run 16.7 ns into one; ngspice named the nodes
   vrail, trim0 and xt0.net1. The fast function run stalled at 1.713 ms at a request edge (node trim0). The trip and ripple decks
   stalled in both runs at the typical corner, at 1.31 to 1.41 ms, which leaves those rows without a figure
   there. In the signoff sim run on 7 cores trim took about 25 minutes for its 33 runs, offset about 7, and
   beside it the fast function bench about 25 minutes for its two runs.

4.15 Ripple deck lost its operating point at the slow corner
   The ripple source sat in series with the rail from the start, so the operating point saw 30 mV of rail while
   everything else was at 0 V, and at the slow corner it failed in both runs (`signoff sim ... ripple --corner
   slow`, schematic). The ripple now starts from zero at 0.75 us, which keeps its trough on every FIRE edge;
   in the clean-clone CI run of 73b2b30 the slow ripple bench then gave 0 flag assertions on its first run.

4.16 Cause of the stalls
   With `set ngdebug` in the start-up file, ngspice showed that every node of the stalled sequencer deck
   was NaN: one Newton iteration had given NaN, the run kept it on each shorter step and ended with
   "timestep too small", so the node that the message names is only the first in matrix order. Every such
   stall began at the corner of an ideal source edge, where the first step after the breakpoint is a tenth
   of the edge. The source edges of the benches (requests, EN, FIRE, trim and reset drivers) are now 0.1 ns
   instead of 1 ns. They drive kit buffers on the bench supply, which set the edges that the IP sees. Over
   108 runs of the sequencer deck (ss, tt and ff, -40, 27 and 105 C, 1.08, 1.2 and 1.32 V, four step
   settings) at the configuration's tolerances, 1 ns edges stalled 8 times and 0.1 ns or 0.02 ns edges
   never; without GIDL, or with Gear order 1, 0.1 fF on every node or ten times the Newton iterations the
   1 ns edges still stalled (8, 12 and 6 of 108 runs, and 2 of 36). With the new edges the trip, ripple and monitor
   benches passed at the typical corner on their first run (`signoff sim ... --corner typ`, schematic),
   where the trip and ripple decks had stalled in both runs before.

4.17 Second runs and stalls with the drawn core
   In the clean-clone CI run of commit e2cd028, with the drawn blocks simulated from their extraction, eight
   command runs needed their second run: trim samples 1, 3, 9, 16 and 30, offset samples 9 and 19, and wake at
   the slow corner. Two stopped in both runs with "timestep too small": trim sample 25 (transient 16) and
   the monitor deck at the slow corner, at 512.513 us. The monitor's stop came 13 ns after a FIRE, during a
   comparator decision, not at a source edge; ngspice named vrail, trim0 and xh.xt0.net1, the first nodes
   in matrix order. The runs of item 4.16 had no such stop with the schematic. Both rows stand in
   signoff/pending. Item 4.18 corrects where sample 25 stopped.

4.18 A second run on another time grid
   Copies of the trim deck were run by hand at the CI's mismatch seeds, single-threaded, at the
   configuration's tolerances. Samples 1, 3, 9, 16 and 30 each stopped once, 3 to 13 ns after FIRE (4.503 to
   4.513 us), and got through their second run. Sample 25 stopped in transient 16 (1.08 V, 27 C, rail
   2.904 V) at 14.18 ns, during the 20 ns VDDA ramp of the power-up, not after a FIRE as item 4.17 said. No
   node was NaN there, and ten times the Newton iterations, a tenth of the pivot threshold or KLU did not get
   it through; a ramp of 19 or 21 ns instead of 20 did. Halving the largest step leaves the grid of a ramp
   unchanged, since the first step after a breakpoint comes from the print step, so the old second run
   repeated the stop. The second run of every command bench now halves the largest step and takes 0.7 times
   the print step (benches/runner.py, and the `tstep` parameter of each whole-circuit deck). With it the
   three stops that were reproduced at the sample deck (sample 25; sample 1 at -40 C, 1.08 V, rail 2.892 V;
   sample 9 at 27 C, 1.2 V, rail 2.901 V) got through their second run.
   Some stops did not move with the grid. Sample 9's stayed at 4.50369 us with a comb of breakpoints every
   0.2 ns around FIRE, though the new second run got it through (how that comb was written was not kept;
   item 4.20 shows a form of comb that sets no corners after its first period), and the monitor deck at the
   slow corner stops in both runs: at 512.513 us
   in the CI run of e2cd028, and with the redrawn trim mux of item 6.2 at 2212.52 us in its first run and
   512.516 us in its second (`signoff sim signoff/rousemon.toml monitor --corner slow`, extracted, 12 min
   26 s). A copy of that deck stopped at 515 us still stops at 512.516 us with output kept from 512.3 us.
   Its last accepted steps grew from 0.36 to 1.44 ns while the drawn latch's OPB fell from 1.00 to 0.67 V,
   16 ns after FIRE, and the next step was cut to 3e-19 s without Newton converging.
   Where the stops come from was found on two trim decks that stop on their own in about 5 s: the typical
   corner's transient at 1.08 V, 27 C and rail 2.892 V (4.50522 us), and sample 4's at 1.32 V, 105 C and
   rail 2.8942 V (4.50295 us), both from `signoff sim signoff/rousemon.toml trim --corner typ`. Run under gdb
   with floating-point invalid operations trapped (a two-line preload that calls feenableexcept), each stops
   on a square root of a negative number inside the kit's PSP103 evaluation (psp103.osdi), for a device whose
   own bias does not move during the decision: the select inverter NMOS x35 of the trim mux in the first,
   and the latch's NMOS x51 in the second. The same deck at a sample that does not stop raises no invalid
   operation. So one Newton iterate during the decision carries node voltages far outside the circuit's,
   the model returns NaN there, and every later iterate starts from the NaN, whatever the step, as in item
   4.16. Why that iterate runs away is not shown; a likely reason is a near-singular Jacobian while the
   latch regenerates, when the step is close to the regeneration time constant (the last steps were 0.6 to
   0.9 ns, while the comparator's outputs reached the cross-coupled NMOS threshold). Item 4.20 limits the
   step there. In the same signoff sim run, 5 of the 31 trim runs needed their second run, all 3 to 8 ns
   after FIRE, and every one got through it; all 30 samples met threshold_mc, worst 13.9 mV (sample 12,
   extracted comparator, latch, trim mux and hysteresis switch). The runs started first searched the other
   supplies and temperatures with the 16 mV window, the later ones with the 8 mV window of item 4.19.

4.19 Steps of the trim search
   A trim sample made 41 transients: five to find the untrimmed threshold in a 32 mV window, four for the
   trimmed one in 16 mV, and four in 16 mV at each of the eight other pairs of supply and temperature. In the
   signoff sim run of item 4.18 the other pairs lay within 4 mV of the trimmed point at 1.2 V and 27 C in
   every sample read (the typical corner and samples 1 to 5), so those searches now take three steps in an
   8 mV window, which keeps their 1 mV resolution and makes a sample 33 transients; a point outside the
   window still moves it by its width, at two more transients and three steps a move
   (tests/test_samples.py). Item 4.22 takes a sample down to 21 transients.

4.20 Step limit through each decision
   A source in harness.spice, step_limit, drives only its own resistor: a pulse with a corner every 0.3 ns
   for 32 ns from the time it is given. ngspice lands a step on each corner and starts again from a tenth of
   the spacing, so the steps stay below about 0.3 ns while the comparator decides. One starts at each FIRE
   of the sample deck, the kick and stress decks, and the 30 samples of the request waveforms
   (benches/requests.py). On the two decks of item 4.18 that stop on their own, a comb every 0.1, 0.2 or
   0.3 ns written as one PWL got both through, and so did step_limit itself; on a deck that does not stop, the analysis took 2.75 s bare, 3.63 s with 0.3 ns
   and 4.07 s with 0.2 ns (typical corner, sample 11, 1.08 V, -40 C). Over the whole trim bench at the
   typical corner (`signoff sim signoff/rousemon.toml trim --corner typ`, 31 runs, extracted core), 5 of 31
   runs needed their second run without the step limit (about 1150 transients) and 0 of 31 with it (about
   1050), which at the rate seen before would happen by chance about once in a hundred; that run took
   10 min 1 s on 8 cores, threshold 7.5 mV at typ and threshold_mc 11.9 mV worst (sample 12). The monitor
   deck at the slow corner, which had stopped in both runs (item 4.18), then gave 0 errors in 30 samples on
   its first run (`signoff sim signoff/rousemon.toml monitor --corner slow`, extracted core, 14 min 7 s on
   one core beside other runs). A 230 us copy of that deck took 93 s with the 30 step limits and 82 s
   without. Two forms
   failed: a pulse with a 1 ps width put two corners 1 ps apart in each period and made each transient 5
   to 15 times longer, and a pulse with zero width set corners in its first period only (seen in the steps
   of a run), so the width now equals the rise and fall. A damped 115 MHz sine across 1 nF, which bounds
   the step through its truncation error instead, held steps near 0.2 to 0.5 ns and cost as much.

4.21 Bench times
   `.ci/run` on a clean clone of commit 0d30379 (8 cores, empty HOME) took 2402 s and ended SIGNOFF OPEN for
   the whole monitor and SIGNOFF PASS for the four drawn blocks. Every one of its 89 command runs got through
   on its first run. The table gives each bench's runs, when signoff started the first and ended the last
   (seconds from the start of the whole monitor's spec check), its longest run and the sum of its runs, read
   from the times of each run folder's command files; the runs share 8 cores, so a run under full load takes
   longer than alone.

   ========  ====  =====  =====  =======  =====
   Bench     Runs  Start  End    Longest  Sum
   ========  ====  =====  =====  =======  =====
   trim      33    0      705    211      4949
   trip      3     578    1008   426      1016
   ripple    3     600    1297   679      1621
   wake      3     653    981    180      508
   decide    1     874    930    56       56
   offset    30    875    1142   55       927
   power     1     1099   1217   118      118
   kick      3     1099   1127   20       53
   monitor   3     1110   1921   806      1913
   seq_tb    1     1126   1126   0        0
   hyst      3     1127   1192   65       171
   stress    3     1182   1218   26       78
   start     3     1208   1224   7        21
   ========  ====  =====  =====  =======  =====

   The spec check took 1923 s and the planted faults 464 s after it, most of it the wrong-phase hysteresis
   fault at the slow corner: with the switch on during the falling search, its release search starts about
   190 mV from the crossing and moves its 32 mV window one width at a time, 77 transients in 7.6 minutes.
   The four drawn blocks' configurations ran beside the spec check and were done in about 3 minutes. signoff started the benches
   in the order of the specification's rows, whatever their order in the configuration, so the monitor
   bench, whose slow run takes 806 s, started last, at 1110 s, when every other run had been handed out; the
   sum of all runs is 11431 s, or 1429 s on 8 cores. So the 30 minutes aimed at were not reached: the
   faults' search and the work handed out before the monitor bench are where the time goes, and neither was
   changed after this run.

4.22 CI over 30 minutes
   With the lock's rows reordered so that the whole-circuit benches start first, the sum of the runs still
   set the time, not their order: the work filled the cores to the end, and the wrong-phase hysteresis
   fault's search ran alone after it. Three searches were cut, at the configuration's tolerances and with
   the same resolution.

   - The trim bench searched nine pairs of supply and temperature after the trim. In
     `signoff sim signoff/rousemon.toml trim --corner typ` on commit 26e5d48 (extracted core, 31 runs), the
     eight other pairs lay within 3.5 mV of the trimmed point in every run, and the worst error of every run
     came from one of the four corners of supply and temperature (1.08 and 1.32 V, -40 and 105 C), never
     from the trim point alone or from an edge midpoint. The bench now searches the trim point and those four
     corners only. Its untrimmed window is 64 mV with six steps, since 7 of those 31 runs had to move the
     32 mV window (their untrimmed thresholds spread from 2.8665 to 2.9295 V), and the trimmed point is
     searched with three steps in 8 mV, since the trim law put it within 2.5 mV of its prediction in all 31.
     A sample takes 21 transients instead of 33 to 40, and in the CI run below each of those 31 runs gave
     the same worst error as before (threshold 7.5 mV at typ, threshold_mc 11.9 mV worst, sample 12,
     extracted core). The offset and decide searches use the same 64 mV window with one more step each,
     which keeps their 0.5 and 0.25 mV resolution.
   - The hysteresis bench halves the rail's whole range, 2.7 to 3.6 V, to 0.9 mV for its untrimmed and its
     release thresholds, so it takes 23 transients whatever the switch does (tests/test_samples.py). The
     wrong-phase fault took 77 transients at the slow corner in its release search alone before, and 28 to
     30 in all now, since its trimmed window moves once.

   `.ci/run` on a clean clone of commit 2d993d9 (8 cores, empty HOME) took 1749 s, against 2402 s for
   0d30379, and ended SIGNOFF OPEN for the whole monitor, with only the items of signoff/pending failing,
   and SIGNOFF PASS for the four drawn blocks. Like every CI run of these notes, it simulates the comparator,
   latch, trim mux and hysteresis switch from their extraction and the other blocks and the sequencer from
   their schematics. All 89 command runs got through on their first run. The spec
   check took 1565 s and the planted faults 166 s (the wrong-phase fault's runs 139, 159 and 117 s at typ,
   slow and fast). The table gives each bench as item 4.21 does.

   ========  ====  =====  =====  =======  =====
   Bench     Runs  Start  End    Longest  Sum
   ========  ====  =====  =====  =======  =====
   trip      3     2      604    602      1481
   monitor   3     2      1180   1178     2765
   ripple    3     2      1052   969      2293
   trim      33    455    1278   121      3270
   wake      3     1187   1422   227      622
   decide    1     1209   1280   70       70
   offset    30    1236   1454   70       1043
   power     1     1429   1565   136      136
   kick      3     1441   1467   20       56
   hyst      3     1448   1559   111      300
   stress    3     1454   1491   29       83
   start     3     1467   1490   8        22
   seq_tb    1     0      0      0        0
   ========  ====  =====  =====  =======  =====

   The sum of all runs is 12142 s. The whole-circuit benches are now 54% of it, because the nine of them
   run side by side at the start and each takes about 1.5 times as long as in the old order (monitor 776,
   1178 and 811 s at typ, slow and fast), and the trim bench 27%. A second clean-clone run with the same
   benches, of commit 27841a3, took 1984 s (spec check 1783 s, faults 181 s): its whole-circuit runs at the
   slow corner took 9 to 20% longer (monitor 1284 s), so one CI run's time varies by more than 10% on this
   machine. Item 4.24 takes 8 to 16% out of every simulation.

4.23 A larger step through the ripple
   The ripple deck keeps a 50 ns largest step for its whole 1520 us, where the other whole-circuit decks
   take 0.5 us between samples. A copy of the typical corner's deck from the CI run of 2d993d9 (extracted
   core), run by hand with ngspice with a 100 ns step, ran in 488 s
   instead of 624 s alone (36065 accepted points against 50820), with the same flags, but TAP less REFI
   1 ns before each FIRE moved by +0.30 mV (35.29 mV at the 3.02 V trough), which is 1.25 mV at the rail.
   The 50 ns step was kept. Raising the whole monitor deck's largest step from 0.5 us to 1 or 2 us saved
   only 5 to 7% of its points over its first four samples, and was not taken either.

4.24 Cost of the step limit
   The step limit of item 4.20 held the steps through each decision below 0.16 ns, not 0.3 ns, because
   ngspice starts again from a tenth of the spacing after each of its corners: a sample deck spent about
   550 of its 850 accepted points in the 32 ns after FIRE. Four forms were compared on the typical corner's
   sample deck (extracted core, by hand with ngspice), each on the same transient at 1.32 V, 105 C and rail
   2.8935 V. The table gives the Newton iterations of that transient and the largest step in the 32 ns after
   FIRE.

   ===============================================  ==========  ============
   Step limit                                       Iterations  Largest step
   ===============================================  ==========  ============
   corners every 0.3 ns for 32 ns (item 4.20)       2590        0.158 ns
   300 MHz sine across 1 nF for 11 periods          2585        0.27 ns
   corners every 0.6 ns for 34 ns                   2166        0.32 ns
   none                                             1730        8 ns
   ===============================================  ==========  ============

   The sine took fewer accepted points than the 0.3 ns corners (665 against 822) but rejected 223 steps
   against 82, so it saved nothing. The transient at 1.08 V, 27 C and rail 2.892 V, which still stops at
   4.50522 us without a step limit (item 4.18), got through with the 0.6 ns corners and with the sine. The
   step limit now puts its corners every 0.6 ns. Over the first four samples of the monitor deck at the
   typical corner (a copy from the CI run of 2d993d9, extracted core, cut to 420 us) it took 27703
   iterations against 30118, with the same flags. Saving only the three
   written vectors in that deck cut its memory from 230 to 66 MB, but not its time with eight copies side
   by side (147 to 176 s with it, 143 to 170 s without), so that was not taken.

   `.ci/run` on a clean clone of commit 9e2f77a, which has the 0.6 ns corners (8 cores, empty HOME), took
   1573 s and ended as the run of item 4.22 did. All 89 command runs got through on their first run. Every
   trim run gave the same worst error as before; the offset sigma moved from 2.80 to 2.81 mV and the slow
   decision time from 21.97 to 21.95 ns, and the kick figures moved by up to 2.0 mV, since the steps
   through each decision changed. The spec check took 1429 s and the planted faults 127 s (the
   wrong-phase fault's runs 109, 121 and 85 s at typ, slow and fast). The table gives each bench as item
   4.21 does.

   ========  ====  =====  =====  =======  =====
   Bench     Runs  Start  End    Longest  Sum
   ========  ====  =====  =====  =======  =====
   trip      3     2      552    550      1398
   monitor   3     2      1032   1030     2504
   ripple    3     2      1023   891      2167
   trim      33    430    1154   111      2844
   wake      3     1084   1286   193      547
   decide    1     1111   1175   64       64
   offset    30    1118   1321   64       896
   power     1     1293   1429   136      136
   kick      3     1293   1319   23       59
   hyst      3     1309   1413   103      273
   stress    3     1318   1357   38       96
   start     3     1321   1350   11       28
   seq_tb    1     0      0      0        0
   ========  ====  =====  =====  =======  =====

   The sum of all runs is 11012 s: the whole-circuit benches 6069 s (monitor 731, 1030 and 743 s at typ,
   slow and fast), the trim bench 2844 s and the other sample searches 1780 s.

4.25 Sample timing in three places
   The sample timing was written out in the sample deck and its search script, in the request generator and
   in the flag scorer, so a change in one would have left the others reading the wrong edge. It now lives in
   benches/timing.spice alone, which the decks include and benches/timing.py reads for the scripts. The
   request file typed out from it is unchanged, and the divider's string became one subcircuit, rm_string,
   which the divider and the reference replica both instantiate.

4.26 CI over 30 minutes with the model and the flow
   `.ci/run` on a clean clone of commit 8b790aa, which added the model bench, the sequencer's flow, the
   behavioural model's bench and the planted Rb fault, passed but took 1896 s (8 cores, empty HOME), over
   the 30 minutes aimed at. The whole monitor's spec check took 1636 s and its planted faults 240 s, run one
   fault after another. The runs summed to 12690 s, against 11385 s in the CI run of ea591d4, and 956 s of
   the rise came from the whole-circuit benches, whose decks had not changed.
   Five changes took work out, each checked with `signoff sim` on one bench at one corner:

   - The step limit through each decision runs for 17 ns instead of 34 ns at 1.2 V and above, since a
     decision takes under 6 ns at the typical and fast corners (make curves). A one-sample transient at
     the typical corner took 2040 Newton iterations instead of 2279, and the 31 trim runs at the typical
     corner gave the same worst error as in the CI run, each on its first run.
   - The search for the earliest correct FIRE, which no row reads, moved from the wake bench to
     `make curves` (bench fire, 16 transients a corner). It gives 1133, 1680 and 664 ns at typical, slow and
     fast, as before.
   - The model bench searches the transistor threshold in a 32 mV window about the model's prediction, six
     transients to 0.5 mV, instead of halving the rail's range in ten.
   - The trip deck ends with sample 12, the third from the first sample below 2.90 V, instead of
     sample 14. It still gives 3 samples at the typical corner.
   - The sequencer's flow runs on one thread, in 56 s instead of 62 s on two, with the same figures.

   `.ci/run` on a clean clone of commit 35e6752, which has those five, took 1875 s (spec check 1602 s,
   faults 254 s) and changed no figure of any row. The runs summed to 12192 s, but the slow corner's monitor
   run took 1362 s against 1208 s before with the same deck. Four more changes followed:

   - The drawn blocks' configurations run side by side at the lowest priority (nice 19) instead of one
     after another on two threads, so that their work moves into the planted-fault stage, where the faults,
     run one after another, keep three cores at most busy. Each of them sets patience = 4, so that a tool
     that waits for a core is not timed out.
   - Where the trim code stays 8, the trim and hysteresis benches keep the untrimmed search's point as the
     trimmed one instead of searching it again, since it is the same point (tests/test_samples.py).
   - The ripple deck clears the reset flag with two samples at 3.3 V instead of three, since the vote
     clears it on the second, and still holds 13 samples at 3.05 V.
   - The power bench averages over one sample period instead of three, which read 34.61 nA at the typical
     corner against 34.51 nA over three.

   The trim and hysteresis figures move within their search's resolution, since the points are found on
   another grid: at the typical corner the threshold error read 8.0 mV instead of 7.5 mV and the
   hysteresis 100.2 mV instead of 99.7 mV.

   `.ci/run` on a clean clone of commit 66816f4, which has all nine changes, passed with SIGNOFF PASS for
   the whole monitor and each drawn block, every one of its 92 command runs on its first run, but took
   2013 s (spec check 1750 s, faults 245 s), still over 30 minutes. The runs of the whole monitor summed to
   13313 s although they held less work: the slow corner's monitor run took 1425 s and the 30 offset samples
   1310 s, against 1208 and 901 s in the run of 8b790aa with the same decks. The drawn blocks'
   configurations, at the lowest priority, still ended during the spec check, so they gave back less of
   their cores than intended. CI's time on this machine is open: with the work as it stands the runs would
   need to be about 15% faster than in that run to fit in 30 minutes.

   Two other changes were tried and not taken. The ripple deck with a step limit of 25 or 50 ns through
   each EN window, from 0.2 or 1 us before it, and 0.5 us elsewhere took about 35% fewer points, but put TAP
   less REFI 1 ns before each FIRE 0.77 mV above a run with a 20 ns step throughout, where the 50 ns deck
   lies 0.11 mV above it (typical corner, copies of the CI run's deck by hand with ngspice). Since the
   offset did not depend on the step inside the windows, the coarse steps between samples seem to change
   the state that each sample starts from, and the 50 ns step is kept throughout. The KLU solver
   took the same 2279 iterations in the same time.

4.27 Errors and warnings in the bench logs
   Every one-sample step of the sample deck printed "measure dec_second out of interval", because the deck
   held measures at both samples' reading times while samples.py stops a one-sample step before the second.
   samples.py writes its own measures for each step, so the deck now holds none. Every log of the whole
   monitor's benches in the clean-clone CI run of c7d3bc6 was then searched for errors and warnings. None
   holds an error, and the warnings are these:

   - "redefinition of .subckt rm_string, ignored" (twice a deck) and the same for sg13g2_buf_1 and
     sg13g2_inv_1. signoff's netlist holds rm_string once for each block that uses it and the kit cells that a
     bench lists, and the command benches include the kit's cell library after it. Every copy is the same
     text, and ngspice keeps the first.
   - An r3_cmc "voltage is greater than specified by vmax" warning for sections of the rhigh strings, 108
     times in the model bench's comparator deck at the slow corner and 90 times in the trim bench's mismatch
     sample 3 at the typical corner (and twice in the stress deck at the slow corner in the run of 3936148).
     Each lies between the start of an operating point and its solution, none in a transient (counted over
     the run's logs), so they come from trial points of the operating point's search.
   - Failed gmin and source stepping: in that run every bench at the slow corner reached its operating point
     only by ngspice's transient fallback, 54 times in all, where the run of 3936148 had it in the model
     bench's comparator deck alone. At -40 C the thick-oxide logic leaves nodes that almost no current sets
     while VDDA is 0 V. Every such deck powers up from 0 V, so the fallback starts from the supplies at zero,
     and the figures come from the transient after it. Holding VDDA up from the start of the model's
     comparator deck made it worse (2588 vmax warnings in one run), so the cause is not cured. signoff notes
     the same in the comparator, trim mux and hysteresis benches of the drawn blocks.

4.28 Operating point of the whole circuit with thick-oxide logic
   The first clean-clone CI run after the change of item 2.13 (commit 58bea9e) lost the monitor, trip and
   ripple figures at the slow corner: at time zero, with VDDD up and VDDA at 0 V, gmin stepping, source
   stepping and ngspice's transient fallback all failed, in both runs of each deck. Putting back the kit-cell
   latch alone did not cure it, nor did putting back any one other block, while the kit-cell latch together with
   any one of the other changed blocks did (trip at the slow corner on the schematic, copies of the tree), so
   the point was only just solvable before. With VDDD brought up from zero in 20 ns together with VDDA, the
   trip deck gave 3 samples at the slow corner on its first run, on the schematic and extracted, but in the
   next clean-clone CI run (commit 25c3f04) the ripple deck at the slow corner stalled 9.5 ns into the ramp, in
   both runs, and so did a copy with both ramps 200 ns long. A copy with VDDD first and VDDA in the next 20 ns
   got through, and so did one with VDDA first (copies of that run's deck by hand with ngspice). The three
   decks now bring VDDD up first, while RST_N holds the sequencer in reset until 2 us, then VDDA, and each of
   them got through its first sample at the slow corner on that grid (by hand, the first 15 us).

4.29 CI within 30 minutes
   After item 4.26 CI took 1875 to 2013 s. Four changes took work out of it:

   - The monitor deck crosses each threshold with one sample beyond its 30 mV band and holds 16 samples
     instead of 30 (two to clear the reset flag, a fall to 2.75 V, a rise held inside the hysteresis, a rise
     through the release threshold and two at 3.15 V).
   - The trip deck clears the reset flag with two samples at 3.3 V instead of three, as the ripple deck
     does, and keeps its 12-sample ramp and its worst phase.
   - The power bench runs the core for one period (item 2.13), four runs of about 15 s against one of 164 s.
   - The planted fault of the hysteresis switch moved to the switch's own configuration (item 6.4).

   The ripple deck with a step limit of 50 ns only through each EN window, from 1 us before it, and 0.5 us
   elsewhere was tried again with the tail held between samples (item 1.10), since a floating tail could have
   carried the coarse steps' error from one sample to the next. It took 9 instead of 13 minutes at the typical
   corner, but TAP less REFI 1 ns before each FIRE read 35.98 mV against 35.33 mV with 50 ns throughout, in
   every one of the 12 samples (schematic, copies of the deck), so the 50 ns step stays.
   The clean-clone CI run of commit 4b76e1e passed in 1549 s, but the trip bench and one wake transient at
   the slow corner needed their second run: each stopped 40 or 49 ns after FIRE, where the step limit of item
   4.20 had ended, since the thick-oxide latch returns RST later than the kit cells did. Below 1.15 V the step
   limit now lasts 67 ns. `.ci/run` on a clean clone of commit c7d3bc6 then passed with every run through on its
   first attempt, but in 2063 s (spec check 1945 s, faults 97 s), over the 30 minutes. The ripple deck at the
   slow corner alone ran for 1831 s, the longest run, against 1253 s in the run of 4b76e1e, since the longer
   step limit falls in each of its 15 samples. The machine was slower too: the 33 trim runs, 31 of them at the
   typical corner where nothing changed, summed to 3861 s against 2777 s. CI's time stays an open item. The
   table below gives each bench's runs, the longest of them and their sum in the run of c7d3bc6.

   ============  ======  ===========  =========
   Bench         Runs    Longest s    Sum s
   ============  ======  ===========  =========
   trim          33      158          3861
   ripple        3       1831         3546
   monitor       3       1255         2245
   trip          3       925          1693
   offset        30      53           1325
   hyst          3       303          526
   wake          3       177          324
   decide        1       207          207
   model         3       87           202
   stress        3       63           163
   kick          3       46           93
   seq_flow      1       83           83
   settle        3       32           80
   power         4       33           78
   start         3       17           48
   model_tb      1       9            9
   seq_tb        1       1            1
   all                                14481
   ============  ======  ===========  =========

4.30 Offset from the trim bench's samples
   The offset bench searched each mismatch sample's untrimmed threshold at code 8 a second time, with seven
   steps in the 64 mV window that the trim bench's first search takes with six. The locked offset rows now
   read vos_mv from the trim bench, which prints it from that first search, and the offset bench has left the
   whole monitor's configuration (it stays in the corner crossings). Its 30 runs summed to 1325 s of the
   14481 s in the CI run of c7d3bc6. The six steps end in a 1 mV interval at the rail, 0.24 mV at the tap,
   whose rounding adds about 0.07 mV rms to each sample. That is small beside the margins of 5.1 mV to the
   8 mV limit and 2.1 mV to the 5 mV stretch row, so the step plan is kept. In `signoff sim
   signoff/rousemon.toml trim --corner typ` on the working tree of commit f29ca9a (extracted, 31 runs, each
   on its first attempt) the 30 samples gave a sigma of 2.88 mV, from -6.82 to +4.77 mV, as the offset bench
   had, and threshold and threshold_mc read 4.0 and 11.9 mV (sample 26) as before.

   `.ci/run` on a clean clone of commit 30921d4 (8 cores, empty HOME) then passed in 1014 s (spec check
   928 s, faults 75 s), with the whole monitor and every drawn block at SIGNOFF PASS, each of the 68 command
   runs of the whole monitor's spec check on its first attempt, and every figure of the run of c7d3bc6 to the
   printed digit. The runs summed to 6192 s against 14481 s. The offset bench accounts for 1325 s of that
   difference, and the rest is the machine: the 33 trim runs, unchanged, summed to 1804 s against 3861 s,
   and the slow corner's ripple run took 869 s against 1831 s. Spread over 2 cores the same runs need at
   least 3096 s (by arithmetic, not run), so CI's time stays an open item.

5. Corner crossings
-------------------

5.1 Results
   `make crossings` ran each block's shortest bench once at six crossings that the locked corners leave out,
   on the schematic, with the configuration signoff/crossings/crossings.toml. The run was made on the working
   tree of commit 79a844e, where the comparator's schematic had already lost its wire estimates and the latch
   still cut the tail from its output inverters (item 1.8 came later). Every bench gave its figure on its
   first run, and every row was met at every crossing. The table gives the figures.

   ================  =====  ====  ====  ======  ========  =======  ======  =======
   Crossing          Proc   VDDA  Temp  Offset  Decision  Hyst.    Oxide   Rail
                                  C     mV      ns        mV       V       lost nA
   ================  =====  ====  ====  ======  ========  =======  ======  =======
   slow, high VDDA   ss     1.32  -40   -3.139  3.110     100.5    2.504   0.048
   fast, low VDDA    ff     1.08  105   -1.811  4.898     99.5     2.780   0.223
   slow, hot         ss     1.08  105   -1.449  8.184     100.5    1.867   0.103
   fast, cold        ff     1.32  -40   -3.621  2.207     100.5    2.629   0.046
   ff, rhigh wcs     ff     1.32  105   -2.414  2.766     99.5     2.770   0.228
   ss, rhigh bcs     ss     1.08  -40   -1.811  18.719    99.5     1.750   0.036
   ================  =====  ====  ====  ======  ========  =======  ======  =======

5.2 Operating point lost at -40 C and 1.32 V
   At both cold crossings with 1.32 V the operating point of the sample deck once failed through gmin and
   source stepping, and the retry with half the step failed the same way. After the 0.1 ns source edges
   (item 4.16) and the changes of item 2.12, the same deck converges there on its first run (table above).
   Which of the two cured it was not separated.

6. Layout
---------

6.1 Dummies of the input pair
   The first comparator layout shorted each pair's dummy fingers to the drain. They coupled each output into
   its own input, and Magic gave one dummy per side 4.06 pF of source area against about 1.06 pF drawn, so the
   slow decision at 24 mV doubled from 16.6 to 34.1 ns. The dummies are now islands with every terminal on
   their input, which LVS drops and which carry no current (`signoff run signoff/rm_comparator.toml`).

6.2 Mux wiring against the tap settling budget
   The first drawn trim mux carried about 44 fF of wiring on its 30 inner and tap nets, and every one of them
   loads the string, because at each level one gate of a pair is on. At the slow corner the tap settled to
   within 242.8 uV 2.5 us after EN on that extraction (clean-clone CI of e2cd028), against 200 uV, and to
   122.4 uV on the schematic without estimates. The bench's largest step had to come down too: with 20 ns
   steps the slow figure moved between 171 and 242 uV between two layouts that differ only in where some wire
   capacitance goes, and with 2 ns or 5 ns steps both gave 245 uV. The bench now forces a step corner every
   4 ns from EN to the reading.
   The mux is now drawn again. The two gates of a pair are one cell: their PMOS share the output diffusion
   and so do their NMOS, which halves the junction on every inner node; the devices are turned so that each
   input strap runs straight across both stacks, and the node wires run on Metal3 along no supply line. Its
   extraction holds 73.5 fF in all, against 113.5 fF before, on 575 um2 instead of 937 um2, and the tap
   settles to 16.2 / 114.8 / 20.7 uV at typ / slow / fast (`signoff run signoff/rm_trimmux.toml` on the
   working tree of d82ed0c with the new layout, extracted), so the row is met. The reference replica in
   rm_refin carries the new node totals of that extraction as its wiring estimates.

6.3 Implant and well rules of the latch and mux
   The latch's first run failed pSD.b where its taps and the second PMOS met the kit cells' pSD, M1.a and M1.b
   at the corners of its ring and the Metal2 grid; the mux failed NW.a where a column's n-well met the
   inverters' well. Each was mended in its layout script, and both blocks are clean in the kit's deck.

6.4 Planted fault of a drawn block
   The planted hysteresis fault changed only the schematic of rm_hyst. Once the block was drawn, the whole
   monitor's configuration simulated its extraction, so the fault changed nothing and was not caught in the
   clean-clone CI run of commit e2cd028. The patch now draws the wrong phase in the layout script as well, and
   the fault's build command redraws the block in the copy; the hysteresis row then reads -92.5, -92.5 and
   -91.5 mV at typical, slow and fast (`signoff run signoff/rousemon.toml --only faults`, stopped after the
   fault's own runs, before its verdict). The whole monitor's hysteresis row caught it in every CI run up to
   commit 3936148 (-93.2, -91.8 and -92.2 mV in the run of 66816f4), but its three runs held the fault stage
   for 309 s with most cores idle. The fault is now planted in the switch's own configuration,
   signoff/rm_hyst.toml, against its row ron_share, which reads the open switch instead of the closed one: 34780,
   42592 and 20699% against 2% at typical, slow and fast (`signoff run signoff/rm_hyst.toml` on a patched copy),
   and the configuration's fault check passes in 18 s.

6.5 Thick-oxide logic in the drawn blocks
   The latch, the mux's select inverters and the hysteresis buffer of item 2.13 are drawn again from the
   kit's nmosHV and pmosHV PCells, and the comparator gains XM11 beside its EN inverter. The latch is one row
   with the thin-oxide output inverters in a gap of the thick-oxide region at its centre, its two halves
   mirror images about the axis (extracted OPB and ONB 2.593 and 2.586 fF, DEC and DECB 6.940 and 6.930 fF),
   on 240.78 um2 instead of 183 um2. Its tail cut at the slow corner takes 30.62 ns instead of 16.46 ns,
   against 50 ns, because the thick-oxide gates are slow at 1.08 V and -40 C. The mux keeps its gate array
   unchanged, with every node total of the array within 1 aF of the earlier extraction, on the same 575 um2.
   The hysteresis switch grows from 49.3 to 59.3 um2, since the n-well of a thick-oxide PMOS keeps 0.62 um
   from the NMOS inside ThickGateOx. Its first drawing failed M1.d, because the 0.26 um square gate pad of HYS
   held too little Metal1, and both gate pads are now 0.26 x 0.4 um. Each block's configuration passes DRC,
   LVS and its row
   (`signoff run signoff/NAME.toml` for each block, extracted).

7. Model
--------

7.1 Input device length read from a comment
   The model bench read the comparator's input device as 8/0.13 um, because the length it found last on the
   device's line was in the comment beside it ("3x the current of l=0.13u at slow"). The mismatch sigma came
   out 2.65 mV instead of 1.83 mV at the typical corner. The reader now drops the comment first, and a test
   reads the comparator's own schematic.

7.2 DEC powered up high at the slow corner
   The decision time for the noise bandwidth was measured from FIRE to the rise of DEC. At the slow corner
   the latch powered up with DEC already high, so the rise never came and the bench failed. The delay now
   runs to the winning output, ON, which reset holds low until FIRE.

7.3 Offset sigma of the model
   Worked by hand from the device deck's currents at the typical corner (by hand with ngspice, at the
   extracted comparator's balanced point), the input pair's threshold mismatch
   alone, over the bulk gain of 1.23, gave 1.6 mV at the tap, against 2.81 mV from 30 mismatch samples of the
   transistors. With the load pair referred by its transconductance at the balanced point it gave 4.5 mV, too
   much, because the load pair only starts to conduct when the outputs reach its threshold. The model divides
   the load's mismatch by the integration gain instead, (gm/Id) of the pair times the bulk gain times the
   outputs' level at that point, 9.7 at the typical corner, and the model bench gives 1.83 mV. The divider's
   resistor mismatch, the mux and the latch are not in the model.

7.4 The model's residual against the transistors
   At the typical corner the model puts the untrimmed threshold at 2.9000 V and the transistors, searched in the
   same bench, at 2.8929 V by halving the rail's range (agree_mv 7.08, `signoff sim signoff/rousemon.toml model
   --corner typ`, drawn blocks extracted), and at 2.8933 V with the window about the prediction of item 4.26
   (agree_mv 6.75, clean-clone CI run of 66816f4). The replica search that gives the model its offset drives
   both inputs from the same network, so it holds no difference between the divider's and the replica's response
   to the comparator at FIRE. Whether that difference is the whole of the 1.7 mV at the tap was not separated.

7.5 Planted Rb fault within the trim's reach
   The first planted fault drew Rb's three sections 114.97 um long instead of 124.97 um. On a patched copy the
   untrimmed threshold rose to 3.0675 V at the slow corner, and code 0 brought it back to 2.918 to 2.920 V, so
   the threshold row still passed with 19.9 mV (`signoff sim signoff/rousemon.toml trim --corner slow
   --samples 0` on the copy). The patch now draws them 112.97 um long. On a patched copy the same runs give an
   untrimmed threshold of 3.1045, 3.1055 and 3.1025 V at typical, slow and fast, code 0, and a threshold error
   of 49.9, 53.9 and 45.9 mV, so the threshold row fails at every corner. The model bench on the copy at the
   typical corner predicts 3.1117 V, outside trim_range, while model_agree still passes with 7.83 mV.

7.6 Threshold catch of the Rb fault outside CI
   A fault entry reruns its row at every corner. With the mis-sized Rb the trim bench took 55 to 57
   transients at each corner instead of about 21, because its search window has to move three times, and the
   slow run alone took 214 s while other runs shared the machine. Three of them in the faults stage would have
   pushed CI past 30 minutes, so CI plants the fault against trim_range alone, and the threshold catch stands
   on the runs of item 7.5.

