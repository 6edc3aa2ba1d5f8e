livenc linearity
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/cdznte.spice

.param cdet=30f electrons=1000
xdut in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4
+ dac_test idac_mon vdd 0 livenc_channel
.include $ROOT/benches/lib/rest.spice
xsensor in cdznte cdet={cdet} ileak=1n qe={electrons} t0=1u

.save v(out)
.control
set num_threads=1
foreach electrons 1000 1500 2000 2500 3000 3500 4000
  alterparam electrons=$electrons
  reset
  tran 0.2n 1.3u 0 1n
  wrdata linearity_$electrons v(out)
end
.endc
.end
