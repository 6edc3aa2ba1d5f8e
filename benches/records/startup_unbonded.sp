livenc start-up with the input unbonded
.include $ROOT/benches/lib/fixture.spice

* no sensor: the input carries only its own pad and wire, and no leakage holds the compensation
xdut in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4
+ dac_test idac_mon vdd 0 livenc_channel

.save v(out)
.control
set num_threads=1
alterparam supply_start=0
reset
tran 50n 600u 0 100n
wrdata startup.txt v(out)
.endc
.end
