livenc supply step
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/cdznte.spice

xdut in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4
+ dac_test idac_mon vdd 0 livenc_channel
.include $ROOT/benches/lib/rest.spice
xsensor in cdznte cdet=30f ileak=1n qe=0 t0=1u

.save v(out)
.control
set num_threads=1
alterparam supply_step=10m
alterparam step_at=5u
reset
tran 10n 40u 0 20n
wrdata supply_step.txt v(out)
.endc
.end
