.subckt livenc_macro in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ trim0 trim1 trim2 trim3 trim4 dac_test idac_mon vdd vss

* the drawn leaves as the macro wires them; the wire between them comes from the macro's extraction
xcore in amp_out amp_out vref_k tail_a tail_b deg_bias vbp vcp vcn vdd vss csa_core
xfollower amp_out out vbp_sf vdd vss pmos_sf
xbias iref trim0 trim1 trim2 trim3 trim4 vbp vcp vcn vbp_sf vbn_dac vdd vss bias_trim
xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_test vbn_dac tail_a tail_b deg_bias idac_mon vdd vss
+ dac8

.ends livenc_macro
