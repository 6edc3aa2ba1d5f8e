* a stand-in for bias_trim with a known answer: vbp from a diode of M3's size fed 4 uA, the other
* lines held at typical levels, and iref on 500 kOhm
.subckt bias_trim iref trim0 trim1 trim2 trim3 trim4 vbp vcp vcn vbp_sf vbn_dac vdd vss
xdiode vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u
idiode vbp vss 4u
riref iref vss 500k
vcp vcp vss 0.38
vcn vcn vss 0.53
vsf vbp_sf vss 0.71
vdac vbn_dac vss 0.15
.ends bias_trim
