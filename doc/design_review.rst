.. ------------------------------------------------------------------------------
.. design_review.rst  findings against the plan and their tests
.. ------------------------------------------------------------------------------

rousemon design review
======================

1. Findings
-----------

The plan was reviewed twice before design work, by reading the specification, the plan and the kit's model
files; neither review ran a simulation. Each finding below gives the failing case, its severity, the change it
caused and the bench or test that now covers it. Findings R1 to R12 come from the first review and S1 to S3 from
the second. T1 to T5 come from a review of the first transistor cut, which read its netlists, benches and the logs
of a clean-clone CI run and reran single decks. D1 to D5 come from a review of the drawn core, which read the
netlists, the comparator's layout script and extracted netlists, the benches and the design notes, and ran
single benches at the configuration's tolerances. E1 comes from a review that read the datasheet against the
benches and ran scratch decks.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - On a ramp of 16.7 mV a sample whose first sample below 2.90 V reads 2.8997 V, a threshold of 2.880 V trips
       on the fourth sample; voting FLAG from the history alone would need a third sample even at a perfect
       threshold.
     - high
     - FLAG is the majority of the two previous decisions and the new one, voted on the sampling edge. At code 8
       the threshold must lie between 2.883 and 2.930 V at every corner.
     - trip bench at every corner, phased at its worst (sample 8 at 2.9164 V, sample 9 at 2.8997 V); the
       sequencer's testbench case of a perfect threshold tripping on the second sample.
   * - R2
     - Between samples the floating tail falls to about 0.1 V; at FIRE it jumps about 0.65 V and lifts both
       inputs by up to 0.1 V through the source-well and overlap capacitance, starving the pair at the slow
       corner.
     - high
     - A weak PMOS keeper holds the tail node while EN is high, so FIRE moves it little. Between samples an
       NMOS holds the tail at VSS (finding D3).
     - decide prints the step of TAP and REFI at FIRE (fire_step_tap_*_mv, fire_step_refi_*_mv) beside
       t_dec_ns; settle prints REFI's dip at EN (refi_en_mv) and holds the second sample's settling.
   * - R3
     - A reference that copies only the tap's resistance decays a common charge differently from TAP, leaving an
       error that follows the decision time and that one trim at 27 C cannot remove.
     - high
     - rm_refin is a string of the divider's own rhigh sections, both ends on VREF, with a replica of the mux
       path and its off gates.
     - trim at every corner, at 1.2 V and 27 C and the four corners of supply and temperature (design notes,
       item 4.22); kick prints the TAP and REFI excursions, and row kick_early holds their difference just
       after FIRE (finding D2).
   * - R4
     - At the fast corner the forward-biased source-well junction passes about 0.4 uA into each 1 Mohm input.
     - medium
     - The long tail switch limits the current, so that the pair's source-gate voltage stays near 0.45 V or less;
       shared source diffusion; the tail is cut once the latch has decided.
     - offset and trim at the fast corner; kick at the fast corner (stretch row, printed).
   * - R5
     - The divider switch and one level-shifter PMOS see the whole rail, 3.6 V at the top of its range, against
       the kit's 3.0 V safe operating values.
     - medium
     - A second sg13_hv PMOS below the divider switch, its gate on VDDA, keeps the off switch's drain near VDDA
       plus a threshold. The level shifter's pull-down legs stop GN above VSS.
     - stress bench at every corner (3.6 V rail at the fast corner), started from zero as after power-up, with
       the project's rows on the largest gate-to-channel and drain-source voltage of every sg13_hv device, 3.0 V.
   * - R6
     - Firing 2.0 us after enable leaves 0.3 to 0.9 mV on the tap at the slow corner, which the 27 C trim does
       not see.
     - medium
     - FIRE at 2.5 us and DEC at 3.0 us; the n-well to substrate junction of each input is in the schematic as
       an estimated load.
     - fire, in `make curves` at every corner, prints the earliest correct fire time (fire_min_ns: 1133,
       1680 and 664 ns, extracted); trim at the slow corner.
   * - R7
     - A tail current bound alone does not bound the decision time, because the load grows with the pair's
       width.
     - medium
     - The pair stays at or under 30 um and carries at least 17 nA/um at the slow corner.
     - decide at the slow corner.
   * - R8
     - Full bisections in every trim and offset run would take CI to 35 to 45 minutes.
     - medium
     - The trim bench computes the code from the code-8 threshold and the step and bisects each point in a
       32 mV window, about 70 transients a run.
     - CI wall time in the README. Open: CI took 2013 s in the clean-clone run of 66816f4 and 2063 s in that
       of c7d3bc6, with 1549 s between them for 4b76e1e, and 1014 s for 30921d4 on a faster machine (design
       notes, items 4.26, 4.29 and 4.30, and the item ci_time in signoff/pending).
   * - R9
     - With DEC held by the SR latch, a wake case on the same side as the sample before reads a time of zero.
     - low
     - Each wake case follows a sample on the other side, and the time is taken to the DEC edge.
     - wake.
   * - R10
     - VRAIL up before VDDA leaves the cross-coupled shifter to settle by load, which can turn the divider on
       into an unpowered VDDA.
     - low
     - The shifter is skewed to power up with GN high. That covers a rail rising before VDDA; the loss of VDDA
       while EN is high is T1.
     - start, which ramps VRAIL with VDDA at 0 V (row rail_first, met) and drops VDDA with EN high (row
       vdda_lost).
   * - R11
     - Kickback cannot meet its stretch row while the FIRE step and the fast-corner well current remain.
     - low
     - The fixes of R2 and R4.
     - kick, a stretch row.
   * - R12
     - A mis-sized Rb moves the model and the transistors together, so the model's agreement cannot catch it.
     - low
     - The fault is caught by the threshold row and by a row on the model's predicted untrimmed threshold.
     - The planted fault rb_missized (Rb sections 112.97 um instead of 124.97 um, which moves the
       untrimmed threshold about 210 mV up) with fails on trim_range, the model's row on its predicted
       untrimmed threshold (2.78 to 3.02 V), in CI. The threshold row's catch (49.9, 53.9 and 45.9 mV at
       typical, slow and fast) is a run outside CI on a patched copy (design notes, items 7.5 and 7.6).
   * - S1
     - The trim bench bisected each point inside a fixed 32 mV window, so a threshold that drifted beyond the
       window was reported at the window's edge and the threshold rows could not fail.
     - high
     - Both ends of every window are simulated first. Where they agree, the window moves by its width towards
       the crossing, at most four times, and a search that never brackets the crossing fails the bench.
     - tests/test_measure.py, cases of a threshold above, below and out of reach of the window.
   * - S2
     - No row measured the release voltage, so an Rh of 17 kohm (release at 2.93 V) passed every row.
     - medium
     - The hyst bench halves the rail's whole range, 2.7 to 3.6 V, with HYS low and high on the whole analog
       core at every corner, so a switch of either phase gives a figure in the same steps.
     - hysteresis and release rows of the project, the planted fault of the switch driven from the wrong
       phase (caught by the switch's own row ron_share since item 6.4 of the design notes), and
       tests/test_samples.py, cases of a known switch of each sign.
   * - S3
     - A series PMOS with its gate on VSS in the level shifter's pull-down leg sees the whole 3.6 V rail across
       its own oxide while idle.
     - medium
     - The series PMOS is a diode (gate on its own drain), and an NMOS cascode on VDDA keeps the diode's
       floating drain off the switched NMOS.
     - stress bench, project row on the largest gate-to-channel voltage, 3.0 V, at every corner.
   * - T1
     - VDDA lost while EN is high: both pull-down legs lose their supply, the cross-coupled pull-ups keep GN
       low, and the divider draws 641, 342 and 1194 nA from the rail at the typical, slow and fast corners,
       with the whole rail across the oxide of its cascode XMC.
     - high
     - In rm_lshift, LOWER (the lower of GN and GNB) feeds two PMOS gated by VDDA that raise LOST and VCB once
       VDDA is gone. The GNB leg's cascode takes its gate from VCB, and an NMOS gated by LOST pulls the leg's
       source down, so GNB falls to its stop and GN goes to the rail. With VDDA present LOST is 0 V and VCB
       is VDDA, and no path conducts. With VDDA lost, MID is held at LOWER and XMC's gate is on LOWER, and
       the GN leg has a second cascode on VCB, so no sg13_hv device sees more than 2.76 V at the fast corner.
     - start at every corner, rows vdda_lost and rail_first; stress at every corner, which ends with VDDA
       lost and the rail up, rows oxide and drain.
   * - T2
     - The node MID between the off divider switch and its cascode was set by fA of leakage alone, which made
       the matrix near singular: 57 failed operating points and 6 stalls in one CI run.
     - high
     - An sg13_hv NMOS (0.15/2 um) from MID to LOWER, gated by GN, holds MID near 1.1 V while the divider is
       off.
     - every CI run: each command bench prints attempts, and the searches retries.
   * - T3
     - Retries with a looser tolerance changed decisions: a trim deck that stalled at reltol 1e-4 latched a
       trip at reltol 1e-3, and the function figures came from runs with abstol 100 pA and reltol 3e-4.
     - high
     - Every run keeps the configuration's tolerances. One runner module serves every command bench and allows
       one more run of a stalled simulation on another time grid (half the largest step, 0.7 times the print
       step), nothing else. The searches run all their transients in one ngspice session, stepped by
       alterparam and reset.
     - tests/test_runner.py; attempts printed by every command bench. The stalls themselves came from NaN
       after the corner of a 1 ns source edge, and the benches' 0.1 ns edges removed them in 108 of 108
       sequencer runs (design notes, item 4.16). With the drawn core, runs stopped during decisions, where
       the kit's PSP103 returned NaN at a runaway Newton iterate (item 4.18); a step limit from every FIRE
       took the trim bench from 5 of 31 runs with a second run to none, and gave the slow monitor deck its
       figure on its first run (items 4.20 and 4.24, which spaces its corners 0.6 ns apart). At 1.2 V and
       above the limit runs for 17 ns instead of 34 ns, and all 92 command runs of the CI run of 66816f4
       got through on their first run (item 4.26). Below 1.15 V it runs for 67 ns since the latch became
       thick-oxide (item 4.29).
   * - T4
     - The kick figure mixed the common-mode step at FIRE with the differential kick after the decision.
     - medium
     - The kick bench prints the common-mode step over the first 3 ns after FIRE, TAP less REFI where the
       comparator's outputs first part by 0.1 V, and the peak of TAP after that point.
     - kick at every corner; tests/test_kick.py on a waveform of known kick. The stretch row stays as measured.
   * - T5
     - At the crossing ff, 105 C, VDDA 1.08 V and rail 3.6 V the level shifter's cascode XMCG reached 3.024 V
       drain to source against the 3.0 V row.
     - medium
     - A 10 fF MIM capacitor from each idle diode drain to its cascode source pulls the drain down as the
       source falls: 2.49 V at the crossing.
     - stress at that crossing, in the crossings configuration run by make crossings: 2.780 V at most there
       after the second cascode of the GN leg (schematic, design notes, section 5).
   * - D1
     - The current row was held at the typical corner alone. At the fast corner the power bench gave 237.2 nA
       (198.5 nA from VDDA), and 67.5 nA at tt, 1.2 V and 105 C. Between samples the latch's kit cells leaked
       111 nA at the fast corner, the level shifter 46 nA, the mux's select inverters 19 nA and the
       hysteresis buffer 12 nA.
     - high
     - The latch's logic, the select inverters, the hysteresis buffer and the level shifter's EN inverter are
       sg13_hv transistors, the output inverters reach VSS through an sg13_hv foot on FIRE, the level
       shifter's thin-oxide MOS capacitors (38 nA of gate current) are MIM capacitors and XMKG and XMKB are
       0.5/1 um. The drawn blocks were redrawn (design notes, items 2.13 and 6.5).
     - power at every corner and at typical with 105 C, rows current_corners and current_hot of the
       project's own, at most 60 nA; the locked row current at typical as before.
   * - D2
     - The replica mux carried no junction areas and took the drawn mux's node totals to ground, couplings
       between neighbours on the selected path included, so REFI carried about 2.6 fF more than TAP. TAP less
       REFI moved by +1.2 mV from before FIRE to 2 ns after it at the typical corner.
     - medium
     - The replica has the drawn mux's junctions, and on its code-8 path the neighbour couplings are coupling
       capacitors (design notes, item 1.11).
     - kick prints diff_early_mv at every corner, row kick_early of the project's own, at most 1 mV.
   * - D3
     - The settling row measured TAP alone on the first sample, while the comparator sees TAP less REFI. The
       keeper's turn-on at EN drew its channel charge from the floating tail, which fell to -1.4 V at the
       slow corner (2.1 V across the input devices' oxide) and kicked REFI by -80 mV.
     - medium
     - XM11 holds the tail at VSS between samples and sinks the keeper's charge at EN: the tail stops near
       -0.5 V and REFI's dip falls to about 33 mV (design notes, item 1.10).
     - settle at every corner, TAP less REFI 10 ns before FIRE on a second sample against its value 30 us
       later, row settle_diff of the project's own, at most 200 uV.
   * - D4
     - The extracted blocks were joined with no wiring between them.
     - medium
     - rousemon_core carries estimates on OP, ON, TAILB, RST, TAP, REFI and DEC and 0.4 fF from TAILB to each
       output, until its top level is drawn.
     - decide at the slow corner with the estimates and with them on OP alone (design notes, item 1.12):
       31.20 and 30.43 ns, trip points 2.8971 and 2.9164 V.
   * - D5
     - The datasheet gave the reference's 20 kohm and 2 pF only as a bench condition, and not what a sample
       puts back on a shared reference.
     - medium
     - The datasheet states the source that the figures assume and the disturbance per sample (section 5).
     - settle prints VREF's largest fall and rise before FIRE at every corner (vref_dip_mv, vref_rise_mv).
   * - E1
     - The datasheet gave the sg13_hv limit with no bench raising VDDA under a live rail, good-rail kickback
       figures alone and a trip row without its slope.
     - medium
     - Each condition is named where its figure stands.
     - none (documents only)
