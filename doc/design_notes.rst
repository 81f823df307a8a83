.. ------------------------------------------------------------------------------
.. design_notes.rst  design failures met and their fixes
.. ------------------------------------------------------------------------------

rousemon design notes
=====================

Each figure in these notes comes from the schematic, from a run of one bench at the corner named
(`signoff sim signoff/rousemon.toml BENCH --corner CORNER`, or a copy of its deck run by hand with ngspice) made
while the design was under way; none is extracted or from the model. The comparator's figures before item 1.7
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
   The shifter holds GN low when VDDA is lost during a sample, because both pull-down legs turn off and the
   cross-coupled pull-ups keep the last state; the rail then feeds the divider, 641 nA at the typical corner.
   The skew that makes the shifter power up with GN high covers only a rail that rises before VDDA. No fix has
   been made yet: every fix considered either draws current from the rail while EN is high or needs a detector
   of VDDA powered from the rail. The project's row vdda_lost stays open.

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
   Even with written-out edges and abstol of 10 pA, whole-monitor runs stall now and then: at the typical corner
   at 1.61 ms with gear integration, 2.41 ms with trapezoidal and 511 us with half the largest step, and at the
   slow corner at 812.5 us, the FIRE edge of sample 8, with a 0.5 and a 0.25 us largest step alike, while
   trapezoidal integration stalled 8 ns into the power-up. One trim
   sample at ss, 1.32 V and 27 C failed its operating point. A current tolerance of 100 pA got the slow run past
   812.5 us, where reltol of 1e-3, gmin of 10 pS and a 1 kohm drive of TRIM in place of the kit buffers did not.
   The whole-monitor benches now repeat a run that stops on its time step with trapezoidal integration, then
   with half the largest step, then with abstol of 100 pA (0.1 mV at the megohm tap), then with reltol of
   3e-4, five runs at most. The
   sample benches repeat a stalled run with trapezoidal integration and then a finer step, and start a sample
   whose operating point fails again from zero, with the supplies rising in 20 ns and the rail in 0.5 us before
   its EN. Both print how many runs they took (attempts, transients). Run by hand, the fourth run got the slow
   function bench through (0 errors) but stalled at 112 us at the typical corner, where the fifth run got
   through (0 errors). The cause of the stalls is not found, and each costs minutes of CI time.

4.10 Start bench stalled at the slow corner
   The start bench stopped with "timestep too small" at 40.4 us at the slow corner, while VDDA rose over 1 us
   from 0 V. VDDA, the bench drivers and the reference now step up and down in 20 ns, and the bench runs through
   the retrying command as well.

4.11 Delay measure written wrongly
   The delay measures of the decide and wake benches were written as `trig v(x)=0.6`, which ngspice rejects, so
   every decide run failed with no figure. They now use `trig v(x) val=0.6`, built by one function that a pytest
   case checks against two PWL edges 7 ns apart.
