.. ------------------------------------------------------------------------------
.. datasheet.rst  rousemon brown-out monitor datasheet
.. ------------------------------------------------------------------------------

rousemon brown-out monitor
==========================

1. Design
---------

rousemon watches a 3.3 V rail for the always-on domain of an SG13G2 power-management chip and raises FLAG when
the rail falls through 2.90 V, within three samples at a 10 kHz sample rate. Every 100 us the sequencer
switches on a 5.5 Mohm rhigh divider from the rail through an sg13_hv PMOS, waits 2.5 us for the selected trim
tap to settle and fires a dynamic latch comparator against a 0.7 V reference. The decision is latched, the
divider is switched off and FLAG becomes the majority of the two previous decisions and the new one. A flagged
rail shortens the divider by Rh, so the flag is released only above 3.00 V.

The comparator is gate-and-bulk driven. Each input PMOS sits in its own n-well, and the input drives both gate
and well, so the body transconductance adds to the gate transconductance while the pair integrates and
regenerates. With a 0.7 V input at a 1.08 V supply the pair sees about 0.35 V of source-gate voltage, and the
source-well junction is forward biased by about the same voltage, which lowers the threshold of the pair where
headroom is least. The separate wells rule out a common-centroid pair in one well, so the pair is sized for
offset and speed rather than area. The published circuit this follows is "Design of a High-Speed and Low Power
CMOS Comparator for A/D Converters" (F. Shakibaee, A. Bijari, S. H. Zahiri, Journal of Electrical and Computer
Engineering Innovations 9(2), 2021), section "Proposed structure", Fig. 3 and equation 8.

The source is the hazard. The comparator's well current and kickback land on a tap of about 1 Mohm that was
switched on 2.5 us before. The reference input therefore sees a replica of the tap's network (rm_refin), so
that matched charge acts in common mode, and a weak keeper holds the tail node during settling, so that FIRE
moves it little. Between samples a small NMOS holds the tail at VSS, and it takes up the keeper's channel charge
when EN rises.

The IP is idle 97% of the time, so its average current at 105 C is set by what leaks between samples. Thin-oxide
devices in this kit leak several nA per um of width at the fast corner, and their gates pass current too. The
latch's logic, the mux's select inverters, the hysteresis buffer and the level shifter's EN inverter are
therefore built from sg13_hv transistors, and the core's idle current at the fast corner is about 8.5 nA
(schematic, design notes, item 2.13).

Every figure below names the run that made it and its source. "Extracted" means the whole analog core with the
comparator, the latch, the trim mux and the hysteresis switch simulated from their extraction and the divider,
level shifter and reference replica from their schematics, joined by estimated wiring. "Model" means the Python
model in model/, fed by the block simulations of the model bench at the same corner. The sequencer is simulated
as the kit's standard cells in every whole-monitor bench.

2. Pins
-------

The pins are listed in the table below. VDDA and VDDD are joined at chip level and are separate pins so that
the analog current can be measured alone.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VRAIL
     - input
     - 2.7 to 3.6 V
     - sensed rail, which feeds the divider and the level shifter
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
     - reference
   * - TRIM[3:0]
     - input
     - VDDA
     - static trim code (code 8 is untrimmed)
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

3. Operating conditions
-----------------------

The IP is specified over the conditions in the table below, which the three sign-off corners bound.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VDDA, VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - VRAIL
     - 2.7 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - VREF
     -
     - 0.7 V
     -
   * - CLK while a sample runs
     -
     - 1 MHz
     -
   * - Sample rate
     -
     - 10 kHz
     -

4. Absolute maximum ratings
---------------------------

The kit's model cards give the sg13_hv devices a largest gate-source and drain-source voltage of 3.0 V, below
the 3.6 V top of the rail. The level shifter and the divider's switch are stacked so that no sg13_hv device
sees more than 3.0 V when VDDA is up before the rail rises, which is the order that the stress bench runs. The
bench then loses VDDA with the rail up and holds that state, and the table below gives its figures. When VDDA
rises while the rail is up, as in a rail-first power-up or a return of VDDA after a loss, the upper cascode of
the level shifter's GN leg (XMCU) exceeds 3.0 V at the fast corner with a 3.6 V rail, because its gate (VCB)
lags VDDA while its drain sits near the rail. This was seen in scratch decks outside the project's benches
(design review, finding E1), and no bench of the project reads the device voltages in that order, so no figure
is given for it. No condition beyond the operating range has been simulated, so the operating range is also the
limit of use.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Largest seen with VDDA up before the rail, typical / slow / fast
   * - VRAIL
     - 3.6 V
     - 3.3 / 2.7 / 3.6 V, the corner's rail
   * - sg13_hv gate-source or gate-drain voltage
     - 3.0 V
     - 2.358 / 1.742 / 2.762 V (stress bench, extracted, CI run of c7d3bc6)
   * - sg13_hv drain-source voltage
     - 3.0 V
     - 2.394 / 2.270 / 2.762 V (stress bench, extracted, CI run of c7d3bc6)
   * - VDDA, VDDD
     - 1.32 V
     - 1.32 V at the fast corner

5. Parts outside the IP
-----------------------

Every bench places the parts in the table below around the IP, and a user's chip must provide the same or
better.

.. list-table::
   :header-rows: 1

   * - Part
     - Value in every bench
     - Why
   * - Rail decoupling
     - 100 pF on VRAIL, fed through 10 ohm
     - Without it a whole-monitor run stopped with "timestep too small" at the rail node when the divider
       switched on.
   * - Reference source
     - 0.7 V through 20 kohm, 2 pF on VREF
     - The replica string draws no DC current, so VREF may come from a high-impedance source. Every figure
       assumes this source or a stiffer one.
   * - Input drivers
     - one sg13g2_buf_1 on each of TRIM[3:0], CLK, START and RST_N
     - Real edges from the kit's cells.
   * - Output loads
     - one sg13g2_inv_1 on FLAG and on DONE
     - The next stage.

Each sample puts charge back on VREF through the replica string, mostly at EN. With the bench's source VREF
falls by at most 0.045 mV and rises by at most 0.179 mV between EN and FIRE at any corner (settle bench,
extracted, clean-clone CI run of c7d3bc6). The disturbance grows with the source's impedance, so a reference
shared with other circuits must be 20 kohm with 2 pF or stiffer, or carry the disturbance in its own budget.

6. Power sequencing
-------------------

The benches bring the rail up before VDDA (start bench) and after it (every other bench), and drop VDDA with
the rail up. VDDD is up before RST_N is released in every bench, and the sequencer must be held in reset until
it is. After RST_N is released FLAG is high and the vote history holds two low-rail decisions, so the rail is
taken to be low until two samples show it good. The table below gives the
rail current in the two cases where the rail is up and VDDA is not (start bench, extracted, CI run of
c7d3bc6).

.. list-table::
   :header-rows: 1

   * - Case
     - What the IP does
     - I(VRAIL), typical / slow / fast
   * - Rail rises first, VDDA at 0 V
     - the level shifter powers up with GN high, so the divider stays off
     - 0.0515 / 0.0312 / 0.232 nA
   * - VDDA lost while EN is high
     - the loss-of-VDDA sense pulls GN to the rail and the divider switches off
     - 0.0554 / 0.0289 / 0.229 nA

Both are held to 10 nA by rows of the project's own (rail_first and vdda_lost). In the benches VDDA rises in
20 ns and the rail in 1 us.

7. Sample timing
----------------

The sample timing is given in the table below. It is kept in one file, benches/timing.spice, which every bench
reads.

.. list-table::
   :header-rows: 1

   * - Time from rise 0
     - Edge
     - Action
   * - 0
     - rise 0, START high
     - EN high, the divider switches on and the comparator's tail keeper turns on
   * - 2.5 us
     - fall 2
     - FIRE high, RST released and TAILB low, so the comparator integrates and regenerates
   * - 2.5 us + t_dec
     - self-timed
     - DEC latched, TAILB high and the pair off, then RST clears OP and ON
   * - 3.0 us
     - rise 3
     - DEC voted into FLAG with the two previous decisions, EN and FIRE low
   * - 3.5 us
     - fall 3
     - DONE high

The timing diagram below shows one sample. CLK runs for five cycles around it.

::

    us                 0         1         2    2.5  3    3.5  4
    CLK      __________/````\____/````\____/````\____/````\____/````
    START    _____/`````````\_______________________________________
    EN       __________/`````````````````````````````\______________
    FIRE     ___________________________________/````\______________
    DEC      ===================================X===================
    FLAG     ========================================X==============
    DONE     ``````````\__________________________________/`````````

A trim code k moves the falling threshold by about 17 mV a code, so that codes 0 to 15 cover 2.77 to 3.02 V
at the typical corner before offset. The code is chosen once at 27 C and 1.2 V from the untrimmed threshold at
code 8.

8. Results
----------

The table below holds the figures of every row of the specification and of the project's own rows, from `.ci/run`
on a clean clone of commit c7d3bc6 (8 cores, empty HOME, 2063 s), each at the configuration's tolerances and on
its first run. The whole-core rows are extracted. Typical is tt, 1.2 V, 27 C, typical passives and a 3.3 V rail.
Slow is ss, 1.08 V, -40 C, wcs passives and a 2.7 V rail. Fast is ff, 1.32 V, 105 C, bcs passives and a 3.6 V
rail. Where a row holds at fewer corners the others were not run. The offset_sigma figure comes from the trim
bench's untrimmed search in `signoff sim signoff/rousemon.toml trim --corner typ` (extracted, on the working tree
of commit f29ca9a before it was committed), since the offset bench of that CI run is no longer part of the
sign-off, and its 30 samples gave 2.88 mV as the offset bench had. The clean-clone CI run of 30921d4 gave the same
2.88 mV and every other figure of the table to the printed digit (design notes, item 4.30).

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
     - 4.0 mV
     - 3.0 mV
     - 5.0 mV
   * - threshold_mc
     - the same, worst of 30 mismatch samples
     - at most 30 mV
     - 11.9 mV (sample 26)
     - not run
     - not run
   * - trip
     - samples from the first below 2.90 V to FLAG, rail falling from 3.00 to 2.80 V over 12 samples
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
     - 2508 ns
     - 2530 ns
     - 2506 ns
   * - decision_time
     - FIRE to DEC at 1 mV tap overdrive
     - at most 50 ns at slow
     - not run
     - 31.20 ns
     - not run
   * - offset_sigma
     - tap-referred offset at the trim bench's untrimmed point, 30 mismatch samples
     - at most 8 mV (stretch 5 mV)
     - 2.88 mV
     - not run
     - not run
   * - current
     - average of I(VDDA) and I(VRAIL) at 10 kHz
     - at most 60 nA at typical
     - 29.53 nA
     - 19.74 nA (own row)
     - 51.61 nA (own row)
   * - current_hot (own)
     - the same at tt, 1.2 V and 105 C
     - at most 60 nA
     - 35.90 nA
     - not run
     - not run
   * - function
     - samples where FLAG differs from an ideal monitor
     - 0
     - 0
     - 0
     - 0
   * - model_agree
     - model less transistors, untrimmed threshold
     - at most 10 mV
     - 3.75 mV
     - not run
     - not run
   * - kickback (stretch)
     - largest TAP excursion while FIRE is high, good-rail decisions at a 2.90 V rail
     - at most 1 mV
     - 39.50 mV
     - 21.62 mV
     - 43.29 mV
   * - kick_early (own)
     - change of TAP less REFI from 10 ns before FIRE to 2 ns after it
     - at most 1 mV
     - -0.27 mV
     - -0.18 mV
     - +0.72 mV
   * - settle_diff (own)
     - TAP less REFI 10 ns before FIRE on a second sample against its value 30 us later
     - at most 200 uV
     - 22.9 uV
     - 183.9 uV
     - 30.3 uV
   * - hysteresis (own)
     - release less falling threshold at the trimmed code
     - 90 to 110 mV
     - 99.3 mV
     - 99.3 mV
     - 99.3 mV
   * - release (own)
     - rising threshold at the trimmed code
     - 2.97 to 3.03 V
     - 2.9966 V
     - 2.9966 V
     - 2.9940 V
   * - trim_range (own)
     - untrimmed threshold that the model predicts
     - 2.78 to 3.02 V
     - 2.9005 V
     - 2.9012 V
     - 2.9009 V

A slower fall of the rail than the trip bench's delays FLAG by the samples that the rail takes to pass from 2.90 V
to the trimmed threshold.

The analog current divides into 6.43 nA on VDDA and 23.10 nA on VRAIL at the typical corner, 13.03 and 38.58 nA
at the fast corner and 8.35 and 27.55 nA at typical with 105 C. Most of the rail's part is the divider's string
current while EN is high, and between samples the core draws about 8.5 nA at the fast corner (schematic, design
notes, item 2.13). The trim code is 8 at every corner in the trim bench. The earliest correct FIRE after EN, the
margin for tap settling, is 1133 ns at the typical corner, 1680 ns at the slow and 664 ns at the fast one (`make
curves`, bench fire). The kick bench holds the rail at 2.90 V, above the trip point at every corner, so both of
its samples are good-rail decisions, and a low-rail decision kicks more. The bench splits its figure into the
common-mode step of TAP and REFI over the first
3 ns after FIRE (26.51, 3.39 and 42.59 mV at typical, slow and fast), TAP less REFI where the comparator's
outputs first part by 0.1 V (-7.32, -4.72 and -5.88 mV) and the peak of TAP after that point (29.09, 15.38 and
32.17 mV). The decision time at the slow corner was 21.95 ns before the latch became thick-oxide and the wiring
between blocks was estimated (CI run of 66816f4), and is 31.20 ns now.

The four plots below are drawn by doc/plots.py. The threshold after the 27 C trim over three supplies and five
temperatures (tempco.png) and the decision time against tap overdrive (overdrive.png) come from `make curves`,
extracted, on the working tree of commit 58bea9e before it was committed, when the step limit through each
decision at the slow corner was 34 ns long instead of 67 ns (design notes, item 4.29). The trip sequence of the
whole monitor at the typical corner (trip_typ.png) comes from `make`, extracted, on the working tree of commit
25c3f04 before it was committed, and the spread of the untrimmed offset over its 30 mismatch samples at the
typical corner (offset_typ.png) from the CI run of 4b76e1e. Over the 15 points of the sweep the worst threshold
error is 4.1, 2.9 and 5.4 mV at typical, slow and fast, and the threshold moves by at most 1.8 mV over supply
and temperature at any process corner. The slowest decision, at 0.1 mV of tap overdrive at the slow corner,
takes 34.4 ns.

.. image:: tempco.png
.. image:: trip_typ.png
.. image:: overdrive.png
.. image:: offset_typ.png

9. Model
--------

The model in model/rousemon_model.py predicts the rail threshold from the balance of the comparator at FIRE,

    r(k) s_tap V_fall = V_REFI s_ref + V_os,

where r(k) is the settled tap ratio at code k, s_tap and s_ref the parts of their settled values that the tap
and REFI have reached at FIRE, and V_os the comparator's offset at the tap. The closed hysteresis switch gives
the release threshold in the same way. The spread at the tap is the input pair's mismatch over the bulk gain
and the load pair's mismatch over the integration gain, with the noise added in power. The model bench
(benches/model.py) takes every parameter from block simulations at the same corner, the divider's ratios and
settling from the core with FIRE held low, the offset from a search of the comparator between two divider
replicas, the devices' gm/Id at the comparator's balanced point and the kit's mismatch constants. The noise
comes from .noise on the comparator at that point, integrated up to 1/(2 t_dec). ngspice has no periodic noise
analysis and its devices are silent in transient, so the noise figure is an estimate.

The table below gives the model beside the transistors, both from the CI run of c7d3bc6. The model's rows
are the model fed by the model bench's runs on the extracted blocks, and the transistor rows are the whole
core, extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Typical
     - Slow
     - Fast
   * - untrimmed threshold
     - model
     - 2.9005 V
     - 2.9012 V
     - 2.9009 V
   * - untrimmed threshold
     - transistors, trim bench
     - 2.8965 V
     - 2.8985 V
     - 2.8955 V
   * - release at the trimmed code
     - model
     - 3.0005 V
     - 3.0013 V
     - 3.0004 V
   * - release at the trimmed code
     - transistors, hyst bench
     - 2.9966 V
     - 2.9966 V
     - 2.9940 V
   * - trim step about code 8
     - model
     - 17.18 mV
     - 17.05 mV
     - 17.40 mV
   * - tap settling left at FIRE
     - model
     - 0.9 uV
     - 86.7 uV
     - below 0.1 uV
   * - comparator offset between replicas
     - model bench
     - 0.094 mV
     - 0.094 mV
     - 0.156 mV
   * - offset sigma at the tap
     - model
     - 1.84 mV
     - 1.74 mV
     - 2.02 mV
   * - offset sigma at the tap
     - transistors, trim bench (the signoff sim run of section 8)
     - 2.88 mV
     - not run
     - not run
   * - noise at the tap, estimate
     - model bench
     - 199 uV
     - 161 uV
     - 226 uV
   * - three sigma at the rail
     - model
     - 22.8 mV
     - 21.6 mV
     - 25.0 mV

The model stands 4.0, 2.7 and 5.4 mV above the transistors' trim bench at
typical, slow and fast. Its offset search drives both comparator inputs from the same replica network, so it
holds no difference between the divider's and the replica's response at FIRE. Its sigma leaves out the
divider's resistor mismatch, the mux and the latch, and it is below the 30 transistor samples at the typical
corner.

10. Sequencer
-------------

The sequencer (rtl/rm_seq.sv) is synthesised by Yosys to 33 kit cells for the whole-monitor benches, and goes
through the kit's stock OpenROAD flow by flow/seq_flow.sh, at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty with a 5% derate. The table below gives its figures (`signoff sim signoff/rousemon.toml seq_flow
--corner typ` on the working tree before commit and the CI run of c7d3bc6, which gave the same figures,
routed design with the flow's parasitics).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
   * - logic_bench
     - failed checks of the self-checking bench, RTL and gate netlist (Icarus)
     - 0
     - 0
   * - logic_reset
     - outputs unknown after reset, RTL and gate netlist
     - 0
     - 0
   * - logic_route
     - routing DRC and antenna violations
     - 0
     - 0
   * - logic_setup
     - worst setup slack, slow and fast
     - at least 0
     - 299.10 ns
   * - logic_hold
     - worst hold slack, slow and fast
     - at least 0
     - 0.084 ns
   * - logic_derate
     - derate applied
     - at least 5%
     - 5%
   * - logic_power (stretch)
     - average power at 10 kHz, typical Liberty
     - reported
     - 55.6 nW

The power is an upper bound, since every flop output is given two transitions a sample. About 9.7 nW of it is
leakage. The analog blocks take 29.53 nA, which is 7.7 nW from VDDA at 1.2 V and 76.2 nW from the
rail at 3.3 V.

rtl/rousemon_model.sv is a behavioural model of the whole IP for a chip's own simulation. It has the IP's ports
with VRAIL, VREF and the supplies as reals, holds the real sequencer, and decides at FIRE on the rail against
the trim law and hysteresis of the typical corner (untrimmed 2.8935 V, 17.18 mV a code, 99.7 mV). Its
self-checking bench (tb/rousemon_model_tb.sv) makes 62787 checks in Icarus with no failure and no unknown
(`tb/run_tb.sh model rtl`, bench model_tb in the CI run of c7d3bc6). Its defaults are the trim and hyst benches'
figures of the CI runs of 66816f4 and ea591d4, before the thick-oxide logic and the tail clamp, and they were
not brought up to the circuit as it is now, whose untrimmed threshold is 2.8965 V and hysteresis 99.3 mV at the
typical corner.

11. Blocks and layout
---------------------

Each block is one hand-written SPICE subcircuit in circuit/, with the reason for each size beside the device.
The divider's string is one subcircuit, rm_string, which the divider and the reference replica both use. The
main sizes are given in the table below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - rm_string
     - rhigh 0.5 um wide, Ra in eight sections of 158.46 um, 15 trim steps of 2.33 um, Rb in three sections of
       124.97 um and Rh of 17.785 um, about 5.5 Mohm
   * - rm_divider
     - sg13_hv PMOS switch 6/0.5 um and a cascode PMOS 6/0.5 um, both gated so that they stay off with VDDA
       lost, an sg13_hv NMOS 0.15/2 um that holds the node between them at the level shifter's low stop while
       the divider is off, and the string
   * - rm_lshift
     - an sg13_hv EN inverter, cross-coupled sg13_hv PMOS pull-ups (0.15/6 and 0.15/12 um), diode-connected
       sg13_hv PMOS stops in each leg with NMOS cascodes (two in series on the GN leg), sg13_hv NMOS pull-downs
       1/1.2 um with LV PMOS pull-ups 0.5/1 um and a 100 fF MIM capacitor on each leg, MOS guard capacitors to
       VRAIL (2/2 um on GN, 1/1 um on GNB), a 10 fF MIM bootstrap from each diode drain to its cascode source,
       and a loss-of-VDDA sense (sg13_hv, 0.15 to 0.5 um wide) that turns the divider off when VDDA is lost
   * - rm_trimmux (drawn)
     - 16 to 1 tree of LV transmission gates (NMOS 0.3/0.13 um, PMOS 0.6/0.13 um) with TRIM0 at the leaves,
       the two gates of each pair sharing their output diffusions, and four sg13_hv select inverters,
       26.60 x 21.63 um
   * - rm_hyst (drawn)
     - LV NMOS 4/0.13 um across Rh, driven through two sg13_hv inverters from HYS, 7.90 x 7.50 um
   * - rm_refin
     - the string with both ends on VREF and a replica of the mux path at code 8, with the drawn mux's
       junction areas and extracted capacitance, the couplings along the code-8 path included
   * - rm_comparator (drawn)
     - input PMOS 8/0.3 um in four fingers with inner shared sources and a dummy at each end, one n-well each,
       30 fF MIM on each input, tail switch 0.6/0.8 um, keeper 0.15/80 um, tail clamp 0.15/0.13 um,
       cross-coupled NMOS 1/0.5 um and reset NMOS 0.3/0.13 um, 84.31 x 14.74 um
   * - rm_latch (drawn)
     - LV output inverters with a threshold near 0.44 V and sg13_hv feet on FIRE, and sg13_hv logic: NAND SR
       latch, a tail cut that waits until the SR latch holds the decision, and RST return through two long
       inverters, 35.83 x 6.72 um
   * - rm_seq
     - SystemVerilog sequencer synthesised by Yosys to 33 kit cells (382 transistors)

The comparator, the latch, the trim mux and the hysteresis switch are drawn, each by one KLayout script in
layout/ that places the kit's PCells and draws its own wires. Each has its own sign-off
configuration in signoff/, with DRC in the kit's deck, LVS by Magic and Netgen, a capacitance-only extraction
and one row on the block alone, simulated on the extraction at the three corners. The table below gives the
figures from the CI run of c7d3bc6. The wiring figure is the extraction's total.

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
     - 1242.7 um2
     - 38.65 fF
     - clean, match
     - FIRE to DEC at 24 mV, at most 50 ns
     - 5.96 ns
     - 23.04 ns
     - 4.08 ns
   * - rm_latch
     - 240.78 um2
     - 39.36 fF
     - clean, match
     - FIRE to the tail cut, at most 50 ns
     - 10.53 ns
     - 30.72 ns
     - 7.09 ns
   * - rm_trimmux
     - 575.36 um2
     - 73.64 fF
     - clean, match
     - tap settling 2.5 us after EN, at most 200 uV
     - 16.5 uV
     - 133.2 uV
     - 20.7 uV
   * - rm_hyst
     - 59.25 um2
     - 2.788 fF
     - clean, match
     - closed switch against Rh, at most 2%
     - 0.29%
     - 0.23%
     - 0.48%

The extraction leaves out the n-well to substrate junction, so each comparator input carries a labelled
estimate of 8.7 fF at the level above (rousemon_core), for its 6.2 x 3.8 um well. The project's own script,
layout/rules.py, measures LU.b and the wide-line spacing on every drawn block in CI (`make rules`). In the CI
run of c7d3bc6 the largest distance from N+ to a substrate tie is 2.13 um (trim mux), the closest Metal1
beside a wide line is 0.35 um (comparator), and no wide line on Metal2 or above has a neighbour within
1 um in any block. The estimated wiring between the blocks is in rousemon_core (design notes, item 1.12).

.. image:: layout_rm_comparator.png
.. image:: layout_rm_latch.png
.. image:: layout_rm_trimmux.png
.. image:: layout_rm_hyst.png

12. Verification
----------------

Every row of the specification has its bench, and `signoff run signoff/rousemon.toml` runs them all at the three
corners, with 30 fixed-seed mismatch samples that the trim bench simulates once for threshold_mc and offset_sigma.
CI runs it with every drawn block's own configuration and prints signoff/pending, which holds the one row not met,
the stretch row kickback. Its figures are those of good-rail decisions at a 2.90 V rail, and a low-rail decision
kicks more. No isolation switch or charge cancel is built, and the common-mode step at FIRE alone is up to 43 mV
at the fast corner. The stress bench raises VDDA before the rail, and no bench reads the sg13_hv device voltages
when VDDA rises while the rail is up (section 4).

The clean-clone CI run of c7d3bc6 passed in 2063 s on 8 cores, with the whole monitor and every drawn block at
SIGNOFF PASS and every command run through on its first run, but over the 30 minutes that CI aims at. The run of
4b76e1e took 1549 s with two runs at the slow corner on their second attempt, and the same trim decks ran 39%
slower in the later run (design notes, item 4.29). The clean-clone CI run of 30921d4, without the offset bench,
passed in 1014 s with the same figures and every command run on its first attempt, but the trim decks, unchanged
since c7d3bc6, ran about twice as fast as in that run, and its 6192 s of simulation would not fit in 30 minutes on
2 cores by arithmetic (design notes, item 4.30).

Four faults are planted as patches, each applied by signoff to a copy of the project in CI. A one-of-three vote
in the sequencer must fail the sequencer's testbench and an Rb drawn 112.97 um long instead of 124.97 um the
model's trim_range row, both in the whole monitor's configuration. The comparator's two input wells drawn as one
must fail LVS in the comparator's configuration, and the hysteresis switch driven from the wrong phase, in its
schematic and its layout, the switch's own row ron_share in its configuration. In the CI run of c7d3bc6 all four
were caught: the testbench counted 6248 failed checks over RTL and gates, trim_range read 3.1122, 3.1130 and
3.1121 V against 2.78 to 3.02 V, LVS reported the inputs shorted, and ron_share read 34780, 42592 and 20699%
against 2%. The whole monitor's hysteresis row caught the wrong-phase switch too in the CI runs up to commit
3936148 (-93.2, -91.8 and -92.2 mV at typical, slow and fast in the run of 66816f4), and no longer runs for it,
because its three runs held CI for 309 s. On a patched copy outside CI the mis-sized Rb failed the threshold row
with 49.9, 53.9 and 45.9 mV at typical, slow and fast (design notes, items 6.4, 7.5 and 7.6).

The measurement code (searches, flag scoring, log parsing, the model and the model bench's readers, the flow
bench's report readers, the request and mux-table generators and the netlist writer) has its own pytest cases
in tests/. The corner crossings outside CI run with `make crossings` (design notes, section 5).
