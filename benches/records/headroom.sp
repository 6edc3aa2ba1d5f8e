livenc follower and load cascode headroom
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/cdznte.spice

* 6200 electrons in the normal range lift out by about the 150 mV that 25,000 electrons give
* in the low-gain range, so the follower and M4 see the same levels there
.param cdet=30f electrons=4000
xdut in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4
+ dac_test idac_mon vdd 0 livenc_channel
.include $ROOT/benches/lib/rest.spice
xsensor in cdznte cdet={cdet} ileak=1n qe={electrons} t0=1u

.save v(out) v(xdut.amp_out) v(xdut.xcore.xamp.p1) v(vdd)
.control
set num_threads=1
foreach electrons 4000 6200
  alterparam electrons=$electrons
  reset
  tran 0.5n 1.5u 0 1n
  let follower_margin = vecmin(v(vdd) - 0.15 - v(out))
  let out_top = vecmax(v(out))
  let amp_out_top = vecmax(v(xdut.amp_out))
  let cascode_vsd = vecmin(v(xdut.xcore.xamp.p1) - v(xdut.amp_out))
  echo "follower_margin_v_$electrons = $&follower_margin"
  echo "out_top_v_$electrons = $&out_top"
  echo "amp_out_top_v_$electrons = $&amp_out_top"
  echo "cascode_vsd_v_$electrons = $&cascode_vsd"
end
.endc
.end
