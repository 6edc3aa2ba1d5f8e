livenc rest at code 20 and full code
.include $ROOT/benches/lib/fixture.spice

xdut in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4
+ dac_test idac_mon vdd 0 livenc_channel
.include $ROOT/benches/lib/rest.spice
csensor in 0 30f
ileak in 0 1n

.control
set num_threads=1

* the DAC's current is read at idac_mon held at the tails' rest voltage, since a drawn dac8 has no
* device names to probe; a vector dies with its plot, so readings cross resets in variables
alterparam code=20
reset
op
let tail_mean = (v(xdut.tail_a) + v(xdut.tail_b)) / 2
set tail_20_text = "$&tail_mean"
alterparam dac_test=1
alterparam vmon=$tail_20_text
reset
op
let current_20 = -i(vmon)
set current_20_text = "$&current_20"

alterparam dac_test=0
alterparam code=255
reset
op
let tail_low = min(v(xdut.tail_a), v(xdut.tail_b))
let tail_mean = (v(xdut.tail_a) + v(xdut.tail_b)) / 2
set tail_low_text = "$&tail_low"
set tail_text = "$&tail_mean"
alterparam dac_test=1
alterparam vmon=$tail_text
reset
op
let current_255 = -i(vmon)
echo "tail_low_v = $tail_low_text" > full_code.txt
echo "tail_current_a = $&current_255" >> full_code.txt
echo "tail_current_20_a = $current_20_text" >> full_code.txt
echo "tail_20_v = $tail_20_text" >> full_code.txt
.endc
.end
