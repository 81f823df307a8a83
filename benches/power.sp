rousemon average current
* ------------------------------------------------------------------------------
* power.sp  analog current from VDDA and VRAIL at 10 kHz
* ------------------------------------------------------------------------------
.include circuit/rousemon.spice
.include benches/harness.spice

* ------------------------------------------------------------------------------
* supplies and rail
* ------------------------------------------------------------------------------
* VDDA feeds the analog blocks alone. The sequencer runs from VDDD and the bench
* drivers from VBENCH, so neither is counted.
* The analog blocks power up from zero, VDDA in 20 ns and the rail in 1 us,
* while the sequencer sits in reset on VDDD. The operating point of the whole
* circuit with every supply up did not converge at the slow corner.
vdda    vdda    0  pwl(0 0 20n {vdd})
vddd    vddd    0  {vdd}
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u {vrail})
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

* ------------------------------------------------------------------------------
* sample 2
* ------------------------------------------------------------------------------
* One whole period from 5 us before sample 2, which read 0.1 nA above the
* average of samples 2 to 4 at the typical corner.
* The steps are parameters, which a second run changes.
.param tmax = 0.5u
.param tstep = 100n
.tran {tstep} 320u 0 {tmax}
.meas tran i_vdda  avg i(vdda) from=205u to=305u
.meas tran i_vrail avg i(vrail) from=205u to=305u
.meas tran i_avg_na param='-(i_vdda + i_vrail) * 1e9'
.meas tran i_vdda_na param='-i_vdda * 1e9'
.meas tran i_vrail_na param='-i_vrail * 1e9'
.end
