livenc leakage
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/cdznte.spice

.param cdet=30f ileak=0
xdut in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4
+ dac_test idac_mon vdd 0 livenc_channel
.include $ROOT/benches/lib/rest.spice
xsensor in cdznte cdet={cdet} ileak={ileak} qe=0 t0=1u

.save v(out)
.control
set num_threads=1
tran 10n 20u 0 20n
wrdata baseline_0na.txt v(out)
alterparam ileak=5n
reset
tran 10n 20u 0 20n
wrdata baseline_5na.txt v(out)
.endc
.end
