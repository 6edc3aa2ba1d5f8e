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
* test mode is reached by a transient that steps dac_test from the rest point, since an operating
* point found afresh in test mode, with the tails carrying almost nothing, can fail to converge;
* the step takes 100 ns, since with a 10 ns edge ngspice can stop on a time step too small where the
* tops' drain switches change over; the current is the mean of the last microsecond of 39 us in
* test mode
alterparam code=20
reset
op
let tail_mean = (v(xdut.tail_a) + v(xdut.tail_b)) / 2
set tail_20_text = "$&tail_mean"
let supply = v(vdd)
alter vmon dc = $tail_20_text
alter @vtest[pwl] = [ 0 0 1u 0 1.1u $&supply ]
tran 20n 40u 0 50n
meas tran mon_20 avg i(vmon) from=39u to=40u
let current_20 = -mon_20
set current_20_text = "$&current_20"

alterparam code=255
reset
op
let tail_low = min(v(xdut.tail_a), v(xdut.tail_b))
let tail_mean = (v(xdut.tail_a) + v(xdut.tail_b)) / 2
set tail_low_text = "$&tail_low"
set tail_text = "$&tail_mean"
let supply = v(vdd)
alter vmon dc = $tail_text
alter @vtest[pwl] = [ 0 0 1u 0 1.1u $&supply ]
tran 20n 40u 0 50n
meas tran mon_255 avg i(vmon) from=39u to=40u
let current_255 = -mon_255
echo "tail_low_v = $tail_low_text" > full_code.txt
echo "tail_current_a = $&current_255" >> full_code.txt
echo "tail_current_20_a = $current_20_text" >> full_code.txt
echo "tail_20_v = $tail_20_text" >> full_code.txt
.endc
.end
