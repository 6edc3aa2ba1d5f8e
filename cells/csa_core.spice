.subckt csa_core in out fb vref_k tail_a tail_b deg_bias vbp vcp vcn vdd vss
xamp in out vbp vcp vcn vdd vss csa_amp
xfb in fb vref_k tail_a tail_b deg_bias vdd vss krum_fb
.ends csa_core
