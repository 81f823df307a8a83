.. ------------------------------------------------------------------------------
.. design_notes.rst  design failures met and their fixes
.. ------------------------------------------------------------------------------

rousemon design notes
=====================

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

2. Sequencer
------------

2.1 Wrong count with no error
   With ngspice's default trapezoidal integration and a 5 ns step, the sequencer's step counter counted 0, 1,
   3, 0, so the first sample had no FIRE. The same edge is right with a 1 ns step, with gear integration or with
   reltol of 1e-4; gear alone stopped with "timestep too small". Every simulation now runs with
   method=gear and reltol=1e-4, set once in the sign-off configuration.

2.2 HYS and FLAG on one net
   Yosys joins HYS and FLAG into one net, which cannot appear twice in a SPICE port list. The synthesis script
   now puts a buffer on HYS.

2.3 Unknown pin directions
   Yosys's check reported outputs without drivers because it did not know the kit cells' pin directions. The
   script reads the typical Liberty with read_liberty -lib first.

3. Benches
----------

3.1 Maximum step equal to the print step
   A 104 us deck with `.tran 1n` ran for six minutes, because ngspice takes the print step as the largest
   step. Every deck now gives its largest step explicitly (0.5 us through idle time, 50 ns where the 1 MHz
   ripple runs).

3.2 Decision depends on the time step
   A sample 0.8 mV above the threshold gave opposite decisions with a 0.25 us and a 50 ns largest step, and the
   finer answer held down to 1 ns. The sample benches now run with a 50 ns largest step, which also converged in
   fewer iterations; a bisection with 0.25 us steps had put the threshold 1.1 mV low.

3.3 Kit cells missing from a command bench
   A command bench's netlist holds only the cells listed in its bench entry, so the drivers' kit cells were
   unknown to ngspice. The sample benches now list sg13g2_buf_1 and sg13g2_inv_1 among their cells.
