livenc macro pulse
.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/cdznte.spice

.param cdet=30f
xdut in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4
+ dac_test idac_mon vdd 0 livenc_macro
.include $ROOT/benches/lib/rest.spice
xsensor in cdznte cdet={cdet} ileak=1n qe=1000 t0=1u

.save v(out) v(in) v(xdut.tail_a) v(xdut.tail_b)
.control
set num_threads=1
tran 0.2n 2.5u 0 1n
wrdata pulse.txt v(out) v(in) v(xdut.tail_a) v(xdut.tail_b)
.endc
.end
