* ------------------------------------------------------------------------------
* rousemon.spice  whole brown-out monitor with its sequencer
* ------------------------------------------------------------------------------
.include rousemon_core.spice
.include ../build/rm_seq.spice

.subckt rousemon VRAIL VDDA VDDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 CLK START RST_N
+ FLAG DONE
xcore   VRAIL VDDA VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 EN FIRE HYS DEC rousemon_core
xseq    CLK RST_N START DEC EN FIRE HYS FLAG DONE VDDD VSS    rm_seq
.ends rousemon
