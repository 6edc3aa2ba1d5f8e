* a stand-in for bias_trim whose vbp sits at vdd, so the load copy carries only its leakage
.subckt bias_trim iref trim0 trim1 trim2 trim3 trim4 vbp vcp vcn vbp_sf vbn_dac vdd vss
rvbp vbp vdd 1k
riref iref vss 500k
vcp vcp vss 0.38
vcn vcn vss 0.53
vsf vbp_sf vss 0.71
vdac vbn_dac vss 0.15
.ends bias_trim
