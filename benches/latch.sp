rousemon self-timed tail cut of the output latch
* ------------------------------------------------------------------------------
* latch.sp  tail cut after a decision on either side
* ------------------------------------------------------------------------------
.include circuit/rousemon_core.spice
.include circuit/rm_lshift.spice
.include circuit/rm_string.spice
.include circuit/rm_divider.spice
.include circuit/rm_trimmux.spice
.include circuit/rm_hyst.spice
.include circuit/rm_refin.spice
.include circuit/rm_comparator.spice
.include benches/harness.spice
.include benches/timing.spice

* ------------------------------------------------------------------------------
* sample conditions
* ------------------------------------------------------------------------------
* Code 8 puts the tap about 24 mV below REFI at 2.80 V and above it at 3.00 V.
* The low rail comes first, so that the second sample has to flip DEC.
.param rail_low  = 2.80
.param rail_high = 3.00
.param first     = 2u
.param second    = 8u

* ------------------------------------------------------------------------------
* supplies, rail and controls
* ------------------------------------------------------------------------------
* The analog blocks power up from zero, VDDA in 20 ns and the rail in 1 us.
vdda    vdda    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u {rail_low} 6u {rail_low} 7u {rail_high})
rrail   railsrc vrail 10
cvrail  vrail   0  100p                             $ rail decoupling
vref    vrefsrc 0  0.7
vc0     c0      0  0
vc1     c1      0  0
vc2     c2      0  0
vc3     c3      0  {vdd}
ven     ens     0  pwl(0 0
+                      {first} 0  {first + edge} {vdd}  {first + width} {vdd}  {first + width + edge} 0
+                      {second} 0 {second + edge} {vdd} {second + width} {vdd} {second + width + edge} 0)
vfire   fires   0  pwl(0 0
+                      {first + tfire} 0  {first + tfire + edge} {vdd}
+                      {first + width} {vdd}  {first + width + edge} 0
+                      {second + tfire} 0 {second + tfire + edge} {vdd}
+                      {second + width} {vdd} {second + width + edge} 0)
vhys    hyss    0  0
xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core

* ------------------------------------------------------------------------------
* tail cut and decisions
* ------------------------------------------------------------------------------
* TAILB falls a gate pair after FIRE and rises again once either side has
* decided, so its first rising edge after FIRE ends the tail current.
.tran 1n 11.1u 0 50n
.meas tran tap_low_mv  find par('1000 * (v(xh.xdut.tap) - v(xh.xdut.refi))') at=4.49u
.meas tran tap_high_mv find par('1000 * (v(xh.xdut.tap) - v(xh.xdut.refi))') at=10.49u
.meas tran cut_low  trig v(xh.fire) val={vdd / 2} rise=1 td=4.4u
+                   targ v(xh.xdut.tailb) val={vdd / 2} rise=1 td=4.4u
.meas tran cut_high trig v(xh.fire) val={vdd / 2} rise=1 td=10.4u
+                   targ v(xh.xdut.tailb) val={vdd / 2} rise=1 td=10.4u
.meas tran dec_low  find v(dec) at=4.95u
.meas tran dec_high find v(dec) at=10.95u

* A wrong decision on either side voids the figure.
.meas tran dec_errors  param='(dec_low < vdd / 2) + (dec_high > vdd / 2)'
.meas tran tail_cut_low_ns  param='1e9 * cut_low'
.meas tran tail_cut_high_ns param='1e9 * cut_high'
.meas tran tail_cut_ns      param='dec_errors > 0 ? 1e9 : 1e9 * max(cut_low, cut_high)'
.end
