livenc stability
.include $ROOT/benches/lib/fixture.spice

* the channel with its feedback opened between out and fb by the probe
xcore in amp_out fb vref_k tail_a tail_b deg_bias vbp vcp vcn vdd 0 csa_core
xfollower amp_out out vbp_sf vdd 0 pmos_sf
xbias iref trim0 trim1 trim2 trim3 trim4 vbp vcp vcn vbp_sf vbn_dac vdd 0 bias_trim
xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_test vbn_dac tail_a tail_b deg_bias idac_mon
+ vdd 0 dac8
xwires in amp_out tail_a tail_b deg_bias vbp vcp vcn vbp_sf vbn_dac out 0 channel_wires

* rest guesses, as benches/lib/rest.spice gives them for the whole channel
.nodeset v(tail_a)=0.2 v(tail_b)=0.2 v(amp_out)=0.35 v(in)=0.6

vprobe fb amp_out dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0

* sensor, signal off
csensor in 0 {cdet}
ileak in 0 1n

.control
set num_threads=1
ac dec 20 1k 10g
wrdata loop_voltage.txt v(amp_out) v(fb)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1k 10g
wrdata loop_current.txt i(vprobe)
.endc
.end
