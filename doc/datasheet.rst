.. ------------------------------------------------------------------------------
.. datasheet.rst  rousemon brown-out monitor datasheet
.. ------------------------------------------------------------------------------

rousemon brown-out monitor
==========================

1. Design
---------

rousemon watches a 3.3 V rail for the always-on domain of an SG13G2 power-management chip. Every 100 us the
sequencer switches on a 5.5 Mohm rhigh divider from the rail through an sg13_hv PMOS, waits 2.5 us for the
selected trim tap to settle and fires a dynamic latch comparator against a 0.7 V reference. The decision is
latched, the divider is switched off and FLAG becomes the majority of the two previous decisions and the new one.
A flagged rail shortens the divider by Rh, so the flag is released only above 3.00 V.

The comparator is gate-and-bulk driven. Each input PMOS sits in its own n-well, and the input drives both gate and
well, so the body transconductance adds to the gate transconductance while the pair integrates and regenerates.
With a 0.7 V input at a 1.08 V supply the pair sees about 0.35 V of source-gate voltage, and the source-well
junction is forward biased by about the same voltage, which lowers the threshold of the pair where headroom is
least. The separate wells rule out a common-centroid pair in one well, so the pair is sized for offset and
speed rather than area. The published circuit this follows is "Design of a High-Speed and Low Power CMOS
Comparator for A/D Converters" (F. Shakibaee, A. Bijari, S. H. Zahiri, Journal of Electrical and Computer
Engineering Innovations 9(2), 2021), section "Proposed structure", Fig. 3 and equation 8.

The source is the hazard. The comparator's well current and kickback land on a tap of about 1 Mohm that was
switched on 2.5 us before. The reference input therefore sees a replica of the tap's network (rm_refin), so that
matched charge acts in common mode, and a weak keeper holds the tail node during settling, so that FIRE moves it
little.

2. Pins
-------

The pins are listed in the table below. VDDA and VDDD are joined at chip level and are separate pins so that the
analog current can be measured alone.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VRAIL
     - input
     - 2.7 to 3.6 V
     - sensed rail; feeds the divider and the level shifter
   * - VDDA
     - power
     - 1.08 to 1.32 V
     - analog supply
   * - VDDD
     - power
     - 1.08 to 1.32 V
     - sequencer supply
   * - VSS
     - ground
     -
     - ground and substrate
   * - VREF
     - input
     - 0.7 V
     - reference, driven through 20 kohm and 2 pF in every testbench
   * - TRIM[3:0]
     - input
     - VDDA
     - static trim code; code 8 is untrimmed
   * - CLK
     - input
     - VDDD
     - gated 1 MHz clock, running while START or a sample is busy
   * - START
     - input
     - VDDD
     - sample request, one CLK period around a rising edge, every 100 us
   * - RST_N
     - input
     - VDDD
     - asynchronous reset, active low
   * - FLAG
     - output
     - VDDD
     - high while the rail is taken to be below threshold
   * - DONE
     - output
     - VDDD
     - high when the sample is over and CLK may stop

3. Operation
------------

One sample takes three and a half CLK periods, as the table below shows. After reset FLAG is high and the vote
history is 11, so the rail is taken to be low until two samples show it good. HYS equals FLAG.

.. list-table::
   :header-rows: 1

   * - Time
     - Edge
     - Action
   * - 0
     - rise 0, START high
     - EN high: GN falls, divider on, tail keeper on
   * - 2.5 us
     - fall 2
     - FIRE high: RST low, TAILB low, the comparator integrates and regenerates
   * - 2.5 us + t_dec
     - self-timed
     - SR latch set, TAILB high, pair off; RST then clears OP and ON
   * - 3.0 us
     - rise 3
     - DEC sampled, FLAG = majority(history, DEC), EN and FIRE low
   * - 3.5 us
     - fall 3
     - DONE high

A trim code k places the falling threshold at 2.90 V + (k - 8) x 17.2 mV before offset. The code is chosen once
at 27 C and 1.2 V from the untrimmed threshold at code 8.

4. Blocks
---------

Each block is one hand-written SPICE subcircuit in circuit/, with the reason for each size beside the device.
The main sizes are given in the table below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - rm_divider
     - sg13_hv PMOS switch 6/0.5 um and a cascode PMOS 6/0.5 um, both gated so that they stay off with VDDA
       lost, and an sg13_hv NMOS 0.15/2 um that holds the node between them at the level shifter's low stop
       while the divider is off; rhigh 0.5 um wide, Ra in eight sections, 15 trim steps, Rb in three
       sections, Rh; about 5.5 Mohm
   * - rm_lshift
     - cross-coupled sg13_hv PMOS pull-ups (0.15/6 and 0.15/12 um), diode-connected sg13_hv PMOS stops in each
       leg with NMOS cascodes (two in series on the GN leg), sg13_hv NMOS pull-downs 1/1.2 um, MOS guard
       capacitors to VRAIL (2/2 um on GN, 1/1 um on GNB), 10 fF MIM bootstrap from each diode drain to its
       cascode source; a loss-of-VDDA sense (sg13_hv, 0.15 to 0.5 um wide) that turns the divider off when
       VDDA is lost; powers up with GN high
   * - rm_trimmux (drawn)
     - 16 to 1 tree of LV transmission gates (NMOS 0.3/0.13 um, PMOS 0.6/0.13 um), TRIM0 at the leaves, the
       two gates of each pair sharing their output diffusions; 26.60 x 21.63 um
   * - rm_hyst (drawn)
     - LV NMOS 4/0.13 um across Rh, driven through two inverters from HYS; 7.42 x 6.65 um
   * - rm_refin
     - the divider's rhigh sections with both ends on VREF and a replica of the mux path at code 8, with the
       drawn mux's extracted capacitance as estimates on each node
   * - rm_comparator (drawn)
     - input PMOS 8/0.3 um, four fingers with inner shared sources and a dummy at each end, one n-well each;
       30 fF MIM on each input; tail switch 0.6/0.8 um; keeper 0.15/80 um; cross-coupled NMOS 1/0.5 um; reset
       NMOS 0.3/0.13 um; 84.31 x 14.74 um
   * - rm_latch (drawn)
     - output inverters with a threshold near 0.44 V, NAND SR latch, a tail cut that waits until the SR latch
       holds the decision, RST return through a kit delay cell; 30.34 x 6.02 um
   * - rm_seq
     - SystemVerilog sequencer synthesised by Yosys to 33 kit cells (382 transistors)

The comparator, the latch, the trim mux and the hysteresis switch are drawn, each by one KLayout script in
layout/ that places the kit's PCells and standard cells and draws its own wires. Each has its own sign-off
configuration in signoff/, with DRC in the kit's deck, LVS by Magic and Netgen, a capacitance-only extraction
and one row on the block alone, simulated on the extraction at the three corners. The table below gives the
figures from the clean-clone CI runs of commits 0d30379, 2d993d9 and 9e2f77a, which gave the same figures; the
wiring figure is the extraction's total.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Wiring
     - DRC, LVS
     - Own row
     - Typical
     - Slow
     - Fast
   * - rm_comparator
     - 1243 um2
     - 38.0 fF
     - clean, match
     - FIRE to DEC at 24 mV, at most 50 ns
     - 3.42 ns
     - 14.71 ns
     - 2.19 ns
   * - rm_latch
     - 183 um2
     - 36.5 fF
     - clean, match
     - FIRE to the tail cut, at most 50 ns
     - 3.76 ns
     - 16.46 ns
     - 2.43 ns
   * - rm_trimmux
     - 575 um2
     - 73.5 fF
     - clean, match
     - tap settling 2.5 us after EN, at most 200 uV
     - 16.2 uV
     - 114.8 uV
     - 20.7 uV
   * - rm_hyst
     - 49 um2
     - 2.7 fF
     - clean, match
     - closed switch against Rh, at most 2%
     - 0.29%
     - 0.23%
     - 0.48%

The extraction leaves out the n-well to substrate junction, so each comparator input carries a labelled
estimate of 8.7 fF at the level above (rousemon_core), for its 6.2 x 3.8 um well. The planted fault that draws
the two input wells as one is caught by LVS. The project's own script, layout/rules.py, measures LU.b and the
wide-line spacing on every drawn block in CI (`make rules`): the largest distance from N+ to a substrate tie
is 2.13 um (trim mux), the closest Metal1 beside a wide line is 0.35 um (comparator), and no block
has a wide line on Metal2 or above.

.. image:: layout_rm_comparator.png
.. image:: layout_rm_latch.png
.. image:: layout_rm_trimmux.png
.. image:: layout_rm_hyst.png

5. Characteristics
------------------

The figures below come from `.ci/run` on a clean clone of commit 9e2f77a (8 cores, empty HOME, 1573 s), each
at the configuration's tolerances and on its first run: all 89 command runs of the whole monitor's
configuration got through on their first run. The comparator, the latch, the trim mux and the hysteresis
switch are simulated from their extraction, the divider, level shifter and reference replica from their
schematics, and the sequencer in the whole-monitor benches as kit cells. Typical is tt, 1.2 V, 27 C and a
3.3 V rail; slow is ss, 1.08 V, -40 C, wcs passives and a 2.7 V rail; fast is ff, 1.32 V, 105 C, bcs passives
and a 3.6 V rail.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - threshold
     - worst error from 2.90 V after trim, at 1.2 V and 27 C and at the four corners of 1.08 to 1.32 V and
       -40 to 105 C
     - at most 30 mV
     - 7.5 mV
     - 6.5 mV
     - 9.5 mV
   * - threshold_mc
     - the same, worst of 30 mismatch samples
     - at most 30 mV
     - 11.9 mV (sample 12)
     - not run
     - not run
   * - trip
     - samples from the first below 2.90 V to FLAG
     - at most 3
     - 3
     - 3
     - 3
   * - no_false_trip
     - FLAG assertions at 3.05 V with 30 mV of 1 MHz ripple
     - 0
     - 0
     - 0
     - 0
   * - wake
     - EN to the DEC edge, 10 mV beyond threshold
     - at most 3000 ns
     - 2505 ns
     - 2521 ns
     - 2503 ns
   * - decision_time
     - FIRE to DEC at 1 mV tap overdrive
     - at most 50 ns at slow
     - not run
     - 21.95 ns
     - not run
   * - offset_sigma
     - tap-referred offset before trim, 30 mismatch samples
     - at most 8 mV (stretch 5 mV)
     - 2.81 mV
     - not run
     - not run
   * - current
     - average of I(VDDA) and I(VRAIL) at 10 kHz
     - at most 60 nA
     - 34.51 nA
     - not run
     - not run
   * - function
     - samples where FLAG differs from an ideal monitor
     - 0
     - 0
     - 0
     - 0
   * - kickback (stretch)
     - largest TAP excursion while FIRE is high
     - at most 1 mV
     - 41.11 mV
     - 22.84 mV
     - 44.86 mV
   * - hysteresis (own)
     - release less falling threshold at the trimmed code
     - 90 to 110 mV
     - 99.7 mV
     - 99.8 mV
     - 101.0 mV
   * - release (own)
     - rising threshold at the trimmed code
     - 2.97 to 3.03 V
     - 2.9931 V
     - 2.9949 V
     - 3.0089 V
   * - oxide (own)
     - largest gate-source or gate-drain voltage of any sg13_hv device, VDDA lost at the end
     - at most 3.0 V
     - 2.357 V
     - 1.745 V
     - 2.765 V
   * - drain (own)
     - largest drain-source voltage of any sg13_hv device, VDDA lost at the end
     - at most 3.0 V
     - 2.392 V
     - 2.292 V
     - 2.765 V
   * - rail_first (own)
     - I(VRAIL) after the rail rises with VDDA at 0 V
     - at most 10 nA
     - 0.0535 nA
     - 0.0463 nA
     - 0.228 nA
   * - vdda_lost (own)
     - I(VRAIL) after VDDA is lost while EN is high
     - at most 10 nA
     - 0.0597 nA
     - 0.0457 nA
     - 0.223 nA

The analog current at the typical corner divides into 11.34 nA on VDDA and 23.16 nA on VRAIL. The trim code is
8 at every corner in the trim bench; the hysteresis bench, which searches the untrimmed threshold on its own,
chose 9 at the fast corner, where the untrimmed threshold lies about 1 mV from the boundary between two codes.
The wake bench's earliest correct FIRE after EN, its margin for tap settling, is 1133 ns at the typical corner,
1680 ns at the slow and 664 ns at the fast one. The kick bench splits its figure into the common-mode step of
TAP and REFI over the first 3 ns after FIRE (40.61, 10.44 and 43.85 mV at typical, slow and fast), TAP less
REFI where the comparator's outputs first part by 0.1 V (-4.92, -4.30 and -4.86 mV) and the peak of TAP after
that point (34.29, 16.57 and 36.10 mV). The sequencer's own testbench gives 0 failures and 0 unknown outputs
(Icarus, RTL); its timing through the kit's flow is not run yet.

The two plots are from an earlier CI run, of commit f76fc0e, before any block was drawn: the whole monitor
through the function bench at the fast corner (monitor_fast.png), and the spread of the untrimmed offset over
its 30 mismatch samples at the typical corner (offset_typ.png). doc/plots.py draws both.

.. image:: monitor_fast.png
.. image:: offset_typ.png

6. Verification
---------------

Every row of the specification has its bench, and `signoff run signoff/rousemon.toml` runs them all at the
three corners, with 30 fixed-seed mismatch samples for threshold_mc and offset_sigma. The rows that are not met
and the parts that are not built stand in signoff/pending, which CI prints. The main open items are listed
below.

- On the drawn core the decision-time row is met at the slow corner (21.95 ns, extracted, clean-clone CI run
  of 9e2f77a), with little margin: in hand runs of the decide deck with the drawn comparator and the latch's
  schematic, the comparator sat balanced at 1 mV of tap overdrive and gave no decision (design notes,
  item 1.9).
- Runs stopped with "timestep too small" during comparator decisions, where the kit's PSP103 returned NaN at
  a runaway Newton iterate (design notes, item 4.18). A step limit from every FIRE (items 4.20 and 4.24)
  removed them: in the same CI run every one of the 89 command runs got through on its first run.
- The Python model, its row model_agree and the fault of a mis-sized Rb are not built.
- The sequencer has not been through the kit's OpenROAD flow, so its route, slack and power rows are open.
- Kickback, a stretch row, is far above 1 mV.
- CI took 26 minutes (1573 s) on 8 cores, within the 30 minutes aimed at. Runs of the same benches on this
  machine varied by more than 10% (design notes, items 4.22 and 4.24).

Three faults are planted as patches, each applied by signoff to a copy of the project in CI: the hysteresis
switch driven from the wrong phase, which the hysteresis row must catch, a one-of-three vote in the sequencer,
which the sequencer's testbench must catch, and the comparator's two input wells drawn as one, which LVS must
catch. In the clean-clone CI run of commit 9e2f77a all three were caught: the hysteresis row read -93.2, -91.8
and -92.2 mV at typical, slow and fast, the testbench counted 3124 failed checks, and LVS reported "the ports
INP and INN are shorted".

The measurement code (searches, flag scoring, log parsing, the request and mux-table generators and the
netlist writer) has its own pytest cases in tests/.
