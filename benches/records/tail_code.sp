livenc tail current against the code
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/cdznte.spice

xdut in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4
+ dac_test idac_mon vdd 0 livenc_channel
xsensor in cdznte cdet=30f ileak=1n qe=0 t0=1u

.control
set num_threads=1
echo "" > tail_code.txt
foreach value 1 2 5 10 20 40 60 80 100 120 140 160 180 200 220 240 255
  alterparam code=$value
  reset
  op
  let current = @n.xdut.xdac.xta.nsg13_lv_nmos[ids] + @n.xdut.xdac.xtb.nsg13_lv_nmos[ids]
  echo "$value $&current" >> tail_code.txt
end
.endc
.end
