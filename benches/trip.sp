rousemon trip on a falling rail
* ------------------------------------------------------------------------------
* trip.sp  flag latency on a rail falling through 2.90 V
* ------------------------------------------------------------------------------
.include circuit/rousemon.spice
.include benches/harness.spice

* ------------------------------------------------------------------------------
* supplies and rail
* ------------------------------------------------------------------------------
* Two samples at 3.3 V clear the reset flag, then 3.00 to 2.80 V over 12 samples.
* The ramp starts at 210.7 us so that sample 8, the first below 2.90 V, reads
* 2.8997 V at its FIRE edge (812.5 us) and sample 7 reads 2.9164 V, the worst
* phase for latency.
* VDDD powers up from zero in 20 ns, while RST_N holds the sequencer in reset
* until 2 us, then VDDA in the next 20 ns and the rail in 1 us. At the slow
* corner, once the idle logic was thick-oxide, every method of the operating
* point failed with VDDD up at the start, and with both supplies rising
* together the ripple deck stalled 9.5 ns into the ramp.
vdda    vdda    0  pwl(0 0 20n 0 40n {vdd})
vddd    vddd    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u 3.3 150u 3.3 210.7u 3.0 1410.7u 2.8 1500u 2.8)
rrail   railsrc vrail 10
cvrail  vrail   0  100p                             $ rail decoupling
vref    vrefsrc 0  0.7
vc0     c0      0  0
vc1     c1      0  0
vc2     c2      0  0
vc3     c3      0  {vdd}

* ------------------------------------------------------------------------------
* monitor
* ------------------------------------------------------------------------------
xreq    clks starts rsts 0                                    bench_requests
xh      vrail vdda vddd vbench 0 vrefsrc c0 c1 c2 c3 clks starts rsts flag done
+       bench_whole

* The steps are parameters, which a second run changes.
.param tmax = 0.5u
.param tstep = 100n
* The run ends with sample 10, the third from the first below 2.90 V, where the
* flag is due at the latest.
.tran {tstep} 1115u 0 {tmax}
.control
run
wrdata samples.txt v(starts) v(flag) v(vrail)
.endc
.end
