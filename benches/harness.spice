* ------------------------------------------------------------------------------
* harness.spice  drivers and loads around the monitor
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* analog core with its drivers
* ------------------------------------------------------------------------------
* Controls come from ideal sources on the bench side of kit buffers, which run on
* their own bench supply VBENCH so that I(VDDA) holds the IP's current alone.
.subckt bench_core VRAIL VDDA VBENCH VSS VREFSRC C0 C1 C2 C3 ENS FIRES HYSS DEC
rvref   VREFSRC VREF 20k                                      $ reference source
cvref   VREF VSS 2p
xt0     TRIM0 C0 VBENCH VSS                                   sg13g2_buf_1
xt1     TRIM1 C1 VBENCH VSS                                   sg13g2_buf_1
xt2     TRIM2 C2 VBENCH VSS                                   sg13g2_buf_1
xt3     TRIM3 C3 VBENCH VSS                                   sg13g2_buf_1
xen     EN ENS VBENCH VSS                                     sg13g2_buf_1
xfire   FIRE FIRES VBENCH VSS                                 sg13g2_buf_1
xhys    HYS HYSS VBENCH VSS                                   sg13g2_buf_1
xdut    VRAIL VDDA VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 EN FIRE HYS DEC
+       rousemon_core
xload   DECB DEC VBENCH VSS                                   sg13g2_inv_1    $ sequencer flop input
.ends bench_core

* ------------------------------------------------------------------------------
* whole monitor with its drivers
* ------------------------------------------------------------------------------
.subckt bench_whole VRAIL VDDA VDDD VBENCH VSS VREFSRC C0 C1 C2 C3 CLKS STARTS
+ RSTS FLAG DONE
rvref   VREFSRC VREF 20k                                      $ reference source
cvref   VREF VSS 2p
xt0     TRIM0 C0 VBENCH VSS                                   sg13g2_buf_1
xt1     TRIM1 C1 VBENCH VSS                                   sg13g2_buf_1
xt2     TRIM2 C2 VBENCH VSS                                   sg13g2_buf_1
xt3     TRIM3 C3 VBENCH VSS                                   sg13g2_buf_1
xclk    CLK CLKS VBENCH VSS                                   sg13g2_buf_1
xstart  START STARTS VBENCH VSS                               sg13g2_buf_1
xrst    RST_N RSTS VBENCH VSS                                 sg13g2_buf_1
xdut    VRAIL VDDA VDDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 CLK START RST_N FLAG
+       DONE rousemon
xflag   FLAGB FLAG VBENCH VSS                                 sg13g2_inv_1
xdone   DONEB DONE VBENCH VSS                                 sg13g2_inv_1
.ends bench_whole

* ------------------------------------------------------------------------------
* step limit through a decision
* ------------------------------------------------------------------------------
* A step near the latch's regeneration time sent a Newton iterate far out, where
* the kit's PSP103 gave NaN and the run stopped with "timestep too small". This
* source drives only its resistor: its corners every 0.6 ns from START hold the
* steps below about 0.32 ns while the comparator decides, since ngspice starts
* again from a tenth of the spacing after each corner. They run for 67 ns below
* 1.15 V, where the thick-oxide latch cuts the tail about 31 ns after FIRE and
* returns RST after that, and runs stopped 40 and 49 ns after FIRE, and for
* 17 ns above it, where a decision takes under 10 ns.
.subckt step_limit VSS start=0
vstep   STEP VSS pulse(0 1m {start} 0.6n 0.6n 0.6n 2.4n {vdd < 1.15 ? 28 : 7})   $ periods of four corners
rstep   STEP VSS 1meg
.ends step_limit

* ------------------------------------------------------------------------------
* sample requests
* ------------------------------------------------------------------------------
.include requests.spice
