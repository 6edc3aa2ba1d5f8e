livenc dac8 off tops

* operating points only: at code 0 every mirror carries leakage alone, and with reltol=1e-4 Newton
* does not always settle those nodes at ss_cold, while 1e-3 is ample for currents of nA
.option reltol=1e-3

xdut dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_test vbn_dac tail_a tail_b deg_bias idac_mon vdd 0 dac8

vdd vdd 0 {vdd}

* reference unit: a dac8 unit fed 1 nA, its gate set by a loop that holds its drain at 0.2 V
iref 0 ref_drain 1n
XRA ref_drain vbn_loop ref_a 0 sg13_lv_nmos w=0.3u l=10u
XRB ref_a vbn_loop ref_b 0 sg13_lv_nmos w=0.3u l=10u
XRC ref_b vbn_loop 0 0 sg13_lv_nmos w=0.3u l=10u
* a smooth loop that stays between the rails, so that the operating point cannot settle with the gate
* far below ground, where gate current takes the reference
bloop vbn_loop 0 v = 0.6 + 0.6 * tanh(1e4 * (v(ref_drain) - 0.2))
rbias vbn_loop vbn_dac 10k
cbias vbn_dac 0 1p

* tails, deg_bias and idac_mon at their working voltages
vtail_a tail_a_hold 0 0.23
rtail_a tail_a tail_a_hold 1k
vtail_b tail_b_hold 0 0.23
rtail_b tail_b tail_b_hold 1k
vdeg deg_hold 0 0.36
rdeg deg_bias deg_hold 1k
vmon mon_hold 0 0.23
rmon idac_mon mon_hold 1k

* static inputs from parameters
.param code=20 test=0
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)} bit7={floor(code/128)-2*floor(code/256)}
vdac0 d0 0 {vdd*bit0}
vdac1 d1 0 {vdd*bit1}
vdac2 d2 0 {vdd*bit2}
vdac3 d3 0 {vdd*bit3}
vdac4 d4 0 {vdd*bit4}
vdac5 d5 0 {vdd*bit5}
vdac6 d6 0 {vdd*bit6}
vdac7 d7 0 {vdd*bit7}
vtest dt 0 {vdd*test}
rdac0 d0 dac0 1k
rdac1 d1 dac1 1k
rdac2 d2 dac2 1k
rdac3 d3 dac3 1k
rdac4 d4 dac4 1k
rdac5 d5 dac5 1k
rdac6 d6 dac6 1k
rdac7 d7 dac7 1k
rtest dt dac_test 1k

* the replica sinks XURA and XURB sit on the tails whatever the mode, so the tails' reading in
* test mode is taken against that at code 0
.control
set num_threads=1
foreach value 0 20 255
  alterparam code=$value
  alterparam test=0
  reset
  op
  let tails = -1e9 * (i(vtail_a) + i(vtail_b))
  let monitor = -1e9 * i(vmon)
  echo "tails_na_code$value = $&tails"
  echo "off_monitor_na_code$value = $&monitor"
  alterparam test=1
  reset
  op
  let tails = -1e9 * (i(vtail_a) + i(vtail_b))
  let monitor = -1e9 * i(vmon)
  echo "test_tails_na_code$value = $&tails"
  echo "monitor_na_code$value = $&monitor"
end
.endc
.end
