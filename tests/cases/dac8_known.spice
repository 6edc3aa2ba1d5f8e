* a stand-in for dac8 with a known answer: bits 2 and 4 steer 15 nA into tail_a and 5 nA into
* tail_b, over unequal standing currents of 1 and 3 nA
.subckt dac8 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_test vbn_dac tail_a tail_b deg_bias
+ idac_mon vdd vss
ba tail_a vss i = 1n + 0.75n * (4 * v(dac2) + 16 * v(dac4)) / v(vdd)
bb tail_b vss i = 3n + 0.25n * (4 * v(dac2) + 16 * v(dac4)) / v(vdd)
rgate vbn_dac vss 1g
.ends dac8
