.subckt krum_fb in fb vref_k tail_a tail_b deg_bias vdd vss

* feedback capacitor, 1.7 um square for 4.6 fF; the top plate's exit and the wiring add about
* 0.6 fF between in and fb, for near 5.2 fF in all
XCF in fb cap_cmim w=1.7u l=1.7u

* pair on split tails, each sunk by half of the DAC
* long and wide in weak inversion, so the tails sit only a small Vgs below vref_k
* 16 um2 each keeps the offset near 1 mV
XMK1 in vref_k tail_a vss sg13_lv_nmos w=4u l=4u
XMK2 md fb tail_b vss sg13_lv_nmos w=4u l=4u

* degeneration between the tails
* MR carries no rest current; its gate sits one replica Vgs above the tails, and its channel at
* Vds = 0 holds the pair's transconductance down at high codes where the loop would otherwise ring
* MR's resistance follows its threshold against the replicas', and the narrow-channel shift of
* 0.15u/2u replicas moved apart from MR's by corner, which gave 1.3 MOhm at ss and 8.4 MOhm at ff at 0 C
XMR tail_a deg_bias tail_b vss sg13_lv_nmos w=2.7u l=0.7u ; 2.1 MOhm at ss and 4.5 at ff at 0 C, 3.3 at ff_hot
XMRA deg_bias deg_bias tail_a vss sg13_lv_nmos w=0.5u l=0.5u ; 0.5 um wide, clear of the narrow-channel shift
XMRB deg_bias deg_bias tail_b vss sg13_lv_nmos w=0.5u l=0.5u

* lead capacitors, 6.3 fF and 24.6 fF, set by pulse runs on the extracted leaves
* each moves its tail with fb about as far as it moves at low frequency at code 20, so the
* tail capacitance does not delay the pair and ring with Cf; the extra lead on tail_b also takes
* back charge that would reach Ch and return as undershoot
XCLA fb tail_a cap_cmim w=2.0u l=2.0u
XCLB fb tail_b cap_cmim w=4.0u l=4.0u

* diode and compensation copy, one to one
* long, narrow and near strong inversion: the low gm keeps the charge a pulse leaves on Ch from
* returning as an undershoot above 1 mV, and 7.2 um2 each holds the copy within about 2 %
XMD md md vdd vdd sg13_lv_pmos w=0.6u l=12u
XMC in md vdd vdd sg13_lv_pmos w=0.6u l=12u

* hold capacitor to vdd, 0.94 pF for a hold pole below 50 kHz at code 20
XCH md vdd cap_cmim w=25u l=25u

.ends krum_fb
