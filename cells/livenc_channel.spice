.subckt livenc_channel in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ trim0 trim1 trim2 trim3 trim4 dac_test idac_mon vdd vss

xcore in amp_out amp_out vref_k tail_a tail_b deg_bias vbp vcp vcn vdd vss csa_core
xfollower amp_out out vbp_sf vdd vss pmos_sf
xbias iref trim0 trim1 trim2 trim3 trim4 vbp vcp vcn vbp_sf vbn_dac vdd vss bias_trim
xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_test vbn_dac tail_a tail_b deg_bias idac_mon vdd vss
+ dac8
xwires in amp_out tail_a tail_b deg_bias vbp vcp vcn vbp_sf vbn_dac out vss channel_wires

.ends livenc_channel

.subckt channel_wires in amp_out tail_a tail_b deg_bias vbp vcp vcn vbp_sf vbn_dac out vss

* the runs between the leaves, each net's capacitance in the macro's extraction less that in the
* leaves' own; the wire inside each drawn leaf is extracted
cw_in in vss 2.4f
cw_amp_out amp_out vss 2.0f
cw_tail_a tail_a vss 3.0f
cw_tail_b tail_b vss 2.0f
cw_deg_bias deg_bias vss 9.6f
cw_vbp vbp vss 36.5f
cw_vcp vcp vss 45.8f
cw_vcn vcn vss 56.3f
cw_vbp_sf vbp_sf vss 32.4f
cw_vbn_dac vbn_dac vss 20.8f
cw_out out vss 0.4f

.ends channel_wires
