rail before VDDA, and VDDA lost with the divider on
* ------------------------------------------------------------------------------
* start.sp  rail current at power-up and on loss of VDDA
* ------------------------------------------------------------------------------

.include circuit/rousemon_core.spice
.include benches/harness.spice

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
* VRAIL ramps up with VDDA at 0 V. VDDA then comes up, EN opens a sample, and
* VDDA falls while EN is still high, with the reference and the bench drivers,
* which stand for the sequencer on the joined VDDD.
vrail   railsrc 0  pwl(0 0 10u {vrail})
rrail   railsrc railc 100                                     $ rail source impedance
cvrail  railc   0  10p
vir     railc   vrail 0                                       $ current into the IP
vdda    vdda    0  pwl(0 0 40u 0 40.02u {vdd} 60u {vdd} 60.02u 0)
vbench  vbench  0  pwl(0 0 40u 0 40.02u {vdd} 60u {vdd} 60.02u 0)
vref    vrefsrc 0  pwl(0 0 40u 0 40.02u 0.7 60u 0.7 60.02u 0)
vc0     c0      0  0
vc1     c1      0  0
vc2     c2      0  0
vc3     c3      0  pwl(0 0 40u 0 40.02u {vdd})
ven     ens     0  pwl(0 0 50u 0 50.01u {vdd})
vfire   fires   0  0
vhys    hyss    0  0
xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core

* The steps are parameters, which a second run changes.
.param tmax = 50n
.param tstep = 10n
.tran {tstep} 90u 0 {tmax}

* Settled windows
* Power-up 30 to 40 us, 20 us after the ramp; loss 80 to 90 us, 19 us after
* VDDA has gone. The charging spikes lie outside both.
.meas tran i_up_na   avg par('1e9*i(VIR)') from=30u to=40u
.meas tran i_on_na   avg par('1e9*i(VIR)') from=57u to=59u
.meas tran i_loss_na avg par('1e9*i(VIR)') from=80u to=90u
.meas tran gn_up_v   find v(xh.xdut.gn) at=40u
.meas tran gn_loss_v find v(xh.xdut.gn) at=90u
.meas tran i_rail_na param='max(i_up_na, i_loss_na)'
.end
