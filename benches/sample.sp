rousemon two samples of the analog core
* ------------------------------------------------------------------------------
* sample.sp  two monitor samples of the analog core
* ------------------------------------------------------------------------------
.include circuit/rousemon_core.spice
.include benches/harness.spice
.include benches/timing.spice

* ------------------------------------------------------------------------------
* sample conditions
* ------------------------------------------------------------------------------
* The searches in samples.py step these with alterparam and reset in one
* ngspice session. A search step that needs only one sample stops the
* transient before the first EN falls.
.param rail_first = 2.90
.param rail       = 2.90
.param trim0      = 0
.param trim1      = 0
.param trim2      = 0
.param trim3      = 1
.param hys        = 0

* sample starts
.param first  = 2u
.param second = {first + period}

* ------------------------------------------------------------------------------
* supplies, rail and controls
* ------------------------------------------------------------------------------
* The analog blocks power up from zero, VDDA in 20 ns and the rail in 1 us, as
* on the chip. With every supply up at the start, the operating point of the
* level shifter and its loss-of-VDDA sense did not converge at the typical
* corner.
vdda    vdda    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u {rail_first} 50u {rail_first} 51u {rail})
rrail   railsrc vrail 10
cvrail  vrail   0  100p                             $ rail decoupling
vref    vrefsrc 0  0.7
vc0     c0      0  {trim0 * vdd}
vc1     c1      0  {trim1 * vdd}
vc2     c2      0  {trim2 * vdd}
vc3     c3      0  {trim3 * vdd}
ven     ens     0  pwl(0 0
+                      {first} 0  {first + edge} {vdd}  {first + width} {vdd}  {first + width + edge} 0
+                      {second} 0 {second + edge} {vdd} {second + width} {vdd} {second + width + edge} 0)
vfire   fires   0  pwl(0 0
+                      {first + tfire} 0  {first + tfire + edge} {vdd}
+                      {first + width} {vdd}  {first + width + edge} 0
+                      {second + tfire} 0 {second + tfire + edge} {vdd}
+                      {second + width} {vdd} {second + width + edge} 0)
vhys    hyss    0  {hys * vdd}
xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core

xstep1  0  step_limit start={first + tfire}               $ one through each decision
xstep2  0  step_limit start={second + tfire}

* ------------------------------------------------------------------------------
* decisions
* ------------------------------------------------------------------------------
* samples.py runs each transient with its own stop time and DEC measures, so the
* deck holds none. A measure beyond the stop time of a one-sample step failed in
* every such step.
.tran 1n 105.1u 0 50n
.end
