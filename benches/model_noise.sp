rousemon comparator noise during integration
* ------------------------------------------------------------------------------
* model_noise.sp  input-referred noise of the comparator while it integrates
* ------------------------------------------------------------------------------
* The tail is on and the reset released, with both inputs at the 0.7 V common
* mode. The outputs sit at the balanced point that the regeneration leaves.
* ngspice has no periodic noise analysis, so this is an estimate.
.param bw = 25meg

vdda    vdda  0  {vdd}
vinp    inp   0  dc 0.7 ac 1
vinn    inn   0  0.7
vtailb  tailb 0  0
vrst    rst   0  0
ven     en    0  {vdd}
xcomp   inp inn tailb rst en op on vdda 0           rm_comparator

.noise v(op, on) vinp dec 20 1k {bw}
.control
op
let tail_v = v(xcomp.tail)
let latch_v = v(op)
let latch_off_v = v(op) - v(on)
print tail_v latch_v latch_off_v
run
setplot noise2
print inoise_total onoise_total
.endc
.end
