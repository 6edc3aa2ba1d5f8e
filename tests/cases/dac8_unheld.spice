* a stand-in for dac8 whose tail_a pulls 1 mA, so that the bench cannot hold it at its working voltage
.subckt dac8 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_test vbn_dac tail_a tail_b deg_bias
+ idac_mon vdd vss
ba tail_a vss i = 1m
bb tail_b vss i = 1n + 1n * (4 * v(dac2) + 16 * v(dac4)) / v(vdd)
rgate vbn_dac vss 1g
.ends dac8
