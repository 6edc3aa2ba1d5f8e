livenc tail current against the code
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/cdznte.spice

xdut in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4
+ dac_test idac_mon vdd 0 livenc_channel
.include $ROOT/benches/lib/rest.spice
xsensor in cdznte cdet=30f ileak=1n qe=0 t0=1u

.control
set num_threads=1
echo "" > tail_code.txt
* the DAC's current at each code is read at idac_mon held at the tails' rest voltage; test mode
* is reached by a sweep of dac_test from the rest point, since an operating point found afresh in
* test mode, with the tails carrying almost nothing, often fails to converge
* code 1 is left out: its 1 nA does not exceed the sensor's leakage, so the channel has no rest point
foreach value 2 5 10 20 40 60 80 100 120 140 160 180 200 220 240 255
  alterparam code=$value
  alterparam dac_test=0
  reset
  op
  let tail_mean = (v(xdut.tail_a) + v(xdut.tail_b)) / 2
  set tail_text = "$&tail_mean"
  let in_tail_mv = 1e3 * (v(in) - v(xdut.tail_a))
  echo "in_tail_mv_code$value = $&in_tail_mv"
  let supply = v(vdd)
  let step = v(vdd) / 12
  alter vmon dc = $tail_text
  dc vtest 0 $&supply $&step
  let current = -i(vmon)[length(i(vmon)) - 1]
  echo "$value $&current" >> tail_code.txt
end
.endc
.end
