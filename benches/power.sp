rousemon average current
* ------------------------------------------------------------------------------
* power.sp  analog current from VDDA and VRAIL at 10 kHz
* ------------------------------------------------------------------------------
.include circuit/rousemon_core.spice
.include benches/harness.spice
.include benches/timing.spice

* ------------------------------------------------------------------------------
* supplies, rail and controls
* ------------------------------------------------------------------------------
* EN and FIRE follow the sequencer's timing through kit buffers on VBENCH, so
* I(VDDA) holds the IP's current alone. The sequencer's own power is the flow
* bench's figure.
* The analog blocks power up from zero, VDDA in 20 ns and the rail in 1 us.
.param first = 2u
vdda    vdda    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u {vrail})
rrail   railsrc vrail 10
cvrail  vrail   0  100p                             $ rail decoupling
vref    vrefsrc 0  0.7
vc0     c0      0  0
vc1     c1      0  0
vc2     c2      0  0
vc3     c3      0  {vdd}
ven     ens     0  pulse(0 {vdd} {first} {edge} {edge} {width} {period})
vfire   fires   0  pulse(0 {vdd} {first + tfire} {edge} {edge} {width - tfire} {period})
vhys    hyss    0  0
xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core

xstep1  0  step_limit start={first + tfire}                $ one through each decision
xstep2  0  step_limit start={first + period + tfire}

* ------------------------------------------------------------------------------
* sample 2
* ------------------------------------------------------------------------------
* One whole period from 5 us before sample 2, so that the power-up is left out.
* The steps are parameters, which a second run changes.
.param tmax = 0.5u
.param tstep = 100n
.tran {tstep} {first + 2 * period - 5u} 0 {tmax}
.meas tran i_vdda  avg i(vdda)  from={first + period - 5u} to={first + 2 * period - 5u}
.meas tran i_vrail avg i(vrail) from={first + period - 5u} to={first + 2 * period - 5u}
.meas tran i_avg_na param='-(i_vdda + i_vrail) * 1e9'
.meas tran i_vdda_na param='-i_vdda * 1e9'
.meas tran i_vrail_na param='-i_vrail * 1e9'
.end
