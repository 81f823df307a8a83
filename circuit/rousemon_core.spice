* ------------------------------------------------------------------------------
* rousemon_core.spice  analog core of the brown-out monitor
* ------------------------------------------------------------------------------
.subckt rousemon_core VRAIL VDDA VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 EN FIRE HYS DEC
xshift  EN GN LOWER VRAIL VDDA VSS                            rm_lshift
xdiv    VRAIL GN LOWER VDDA T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+       H VSS                                                 rm_divider
xmux    T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+       TRIM0 TRIM1 TRIM2 TRIM3 TAP VDDA VSS                  rm_trimmux
xhyst   H HYS VDDA VSS                                        rm_hyst
xref    VREF REFI VDDA VSS                                    rm_refin
xcomp   TAP REFI TAILB RST EN OP ON VDDA VSS                  rm_comparator
xlatch  OP ON FIRE TAILB RST DEC VDDA VSS                     rm_latch

* Wiring between blocks, estimates
* The core's top level is not drawn, so each route between blocks carries about
* 0.1 fF/um of Metal2: 15 um from comparator to latch, 20 um from the mux and
* the replica to the inputs and from DEC to the sequencer. The inputs get equal
* routes. TAILB enters the comparator on its axis, so it must run between the
* OP and ON routes, each about 5 um beside it at the least Metal2 space (0.4 fF).
* The same load and coupling on OP alone moved the slow trip point by 19 mV.
CWOP    OP    VSS  1.5f
CWON    ON    VSS  1.5f
CWTB    TAILB VSS  1.5f
CWRS    RST   VSS  1.5f
CWTI    TAP   VSS  2f
CWRI    REFI  VSS  2f
CWDC    DEC   VSS  2f
CCOT    OP    TAILB 0.4f
CCNT    ON    TAILB 0.4f

* Input n-wells to substrate, estimate
* The extraction leaves out the n-well to substrate junction. Each input well
* of the comparator is 6.2 x 3.8 um, 8.7 fF at 45 aF/um2 and 0.38 fF/um.
CWTAP   TAP   VSS  8.7f
CWREF   REFI  VSS  8.7f
.ends rousemon_core
