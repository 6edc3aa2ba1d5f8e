livenc dac8 alone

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

* static inputs, steered to the tails; bits 2 and 4 follow a sweep from code 20 down to code 0
vsweep sweep 0 1
vdac0 d0 0 0
vdac1 d1 0 0
edac2 d2 0 sweep 0 {vdd}
vdac3 d3 0 0
edac4 d4 0 sweep 0 {vdd}
vdac5 d5 0 0
vdac6 d6 0 0
vdac7 d7 0 0
vtest dt 0 0
rdac0 d0 dac0 1k
rdac1 d1 dac1 1k
rdac2 d2 dac2 1k
rdac3 d3 dac3 1k
rdac4 d4 dac4 1k
rdac5 d5 dac5 1k
rdac6 d6 dac6 1k
rdac7 d7 dac7 1k
rtest dt dac_test 1k

.control
set num_threads=1
* code 0 starts from the code-20 point: with every bit off the mirrors carry only leakage, and an
* operating point from scratch does not always converge there
dc vsweep 1 0 -0.05
let sink = -i(vtail_a) - i(vtail_b)
let last = length(sink) - 1
let held = abs(v(ref_drain) - 0.2) lt 1e-3 and abs(v(tail_a) - 0.23) lt 5e-3 and abs(v(tail_b) - 0.23) lt 5e-3
if length(sink) eq 21 and held[0] and held[last]
  let code20_na = 1e9 * (sink[0] - sink[last])
  echo "code20_na = $&code20_na"
else
  echo "code20_na not measured: the sweep stopped early, or the reference loop or the tails were not held"
end
.endc
.end
