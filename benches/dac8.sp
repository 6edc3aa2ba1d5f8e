livenc dac8 alone
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0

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
vtail_a tail_a_hold 0 0.2
rtail_a tail_a tail_a_hold 1k
vtail_b tail_b_hold 0 0.2
rtail_b tail_b tail_b_hold 1k
vdeg deg_hold 0 0.33
rdeg deg_bias deg_hold 1k
vmon mon_hold 0 0.2
rmon idac_mon mon_hold 1k

* static inputs, steered to the tails
vdac0 d0 0 {vdd*b0}
vdac1 d1 0 {vdd*b1}
vdac2 d2 0 {vdd*b2}
vdac3 d3 0 {vdd*b3}
vdac4 d4 0 {vdd*b4}
vdac5 d5 0 {vdd*b5}
vdac6 d6 0 {vdd*b6}
vdac7 d7 0 {vdd*b7}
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
op
let sink = -i(vtail_a) - i(vtail_b)
let held = abs(v(ref_drain) - 0.2) lt 1e-3 and abs(v(tail_a) - 0.2) lt 5e-3 and abs(v(tail_b) - 0.2) lt 5e-3
set sink_0 = $&sink
set held_0 = $&held

* code 20: bits 2 and 4
alterparam b2 = 1
alterparam b4 = 1
reset
op
let sink = -i(vtail_a) - i(vtail_b)
let held = abs(v(ref_drain) - 0.2) lt 1e-3 and abs(v(tail_a) - 0.2) lt 5e-3 and abs(v(tail_b) - 0.2) lt 5e-3

* the operating points count only where the loop and the tails were held
if $held_0 and held
  let code20_na = 1e9 * (sink - $sink_0)
  echo "code20_na = $&code20_na"
else
  echo "code20_na not measured: the reference loop or the tails were not held"
end
.endc
.end
