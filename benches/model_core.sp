rousemon divider ratio, tap settling and reference time constant
* ------------------------------------------------------------------------------
* model_core.sp  divider and reference of the analog core for the model
* ------------------------------------------------------------------------------
.include circuit/rousemon_core.spice
.include benches/harness.spice
.include benches/timing.spice

* ------------------------------------------------------------------------------
* conditions
* ------------------------------------------------------------------------------
* EN rises at 2 us and FIRE stays low, so the comparator loads both inputs as
* it does up to FIRE. The taps are read settled 6 us after EN; VREF then steps
* by 10 mV for the reference's time constant.
.param rail  = 2.90
.param trim0 = 0
.param trim1 = 0
.param trim2 = 0
.param trim3 = 1
.param hys   = 0
.param first = 2u
.param vstep = 8.5u

vdda    vdda    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u {rail})
rrail   railsrc vrail 10
cvrail  vrail   0  100p                             $ rail decoupling
vref    vrefsrc 0  pwl(0 0.7 {vstep} 0.7 {vstep + edge} 0.71)
vc0     c0      0  {trim0 * vdd}
vc1     c1      0  {trim1 * vdd}
vc2     c2      0  {trim2 * vdd}
vc3     c3      0  {trim3 * vdd}
ven     ens     0  pwl(0 0 {first} 0 {first + edge} {vdd})
vfire   fires   0  0
vhys    hyss    0  {hys * vdd}
xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core

.tran 1n 10u 0 50n
.end
