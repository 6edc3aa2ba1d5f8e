* codes and bench levels
.param code=20 trim=16 dac_test=0 vref=0.35 vmon=0.23
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)} bit7={floor(code/128)-2*floor(code/256)}
.param tbit0={floor(trim/1)-2*floor(trim/2)} tbit1={floor(trim/2)-2*floor(trim/4)}
.param tbit2={floor(trim/4)-2*floor(trim/8)} tbit3={floor(trim/8)-2*floor(trim/16)}
.param tbit4={floor(trim/16)-2*floor(trim/32)}

* supply_start below 1 ramps the supply and the static inputs from that share of vdd over 10 us;
* supply_step moves the supply alone by that much at step_at, with a 1 ns edge
.param supply_start=1 supply_step=0 step_at=1
vdd vdd 0 pwl(0 {vdd*supply_start} 10u {vdd} {step_at} {vdd} {step_at+1n} {vdd+supply_step})

iiref 0 iref 1u
riref iref 0 100meg
ciref iref 0 1p

vvref vref_source 0 {vref}
rvref vref_source vref_k 10k

vmon mon_source 0 {vmon}
rmon mon_source idac_mon 1k

* static inputs through 1 kOhm
vdac0 dac0_source 0 pwl(0 {vdd*bit0*supply_start} 10u {vdd*bit0})
vdac1 dac1_source 0 pwl(0 {vdd*bit1*supply_start} 10u {vdd*bit1})
vdac2 dac2_source 0 pwl(0 {vdd*bit2*supply_start} 10u {vdd*bit2})
vdac3 dac3_source 0 pwl(0 {vdd*bit3*supply_start} 10u {vdd*bit3})
vdac4 dac4_source 0 pwl(0 {vdd*bit4*supply_start} 10u {vdd*bit4})
vdac5 dac5_source 0 pwl(0 {vdd*bit5*supply_start} 10u {vdd*bit5})
vdac6 dac6_source 0 pwl(0 {vdd*bit6*supply_start} 10u {vdd*bit6})
vdac7 dac7_source 0 pwl(0 {vdd*bit7*supply_start} 10u {vdd*bit7})
rdac0 dac0_source dac0 1k
rdac1 dac1_source dac1 1k
rdac2 dac2_source dac2 1k
rdac3 dac3_source dac3 1k
rdac4 dac4_source dac4 1k
rdac5 dac5_source dac5 1k
rdac6 dac6_source dac6 1k
rdac7 dac7_source dac7 1k
vtrim0 trim0_source 0 pwl(0 {vdd*tbit0*supply_start} 10u {vdd*tbit0})
vtrim1 trim1_source 0 pwl(0 {vdd*tbit1*supply_start} 10u {vdd*tbit1})
vtrim2 trim2_source 0 pwl(0 {vdd*tbit2*supply_start} 10u {vdd*tbit2})
vtrim3 trim3_source 0 pwl(0 {vdd*tbit3*supply_start} 10u {vdd*tbit3})
vtrim4 trim4_source 0 pwl(0 {vdd*tbit4*supply_start} 10u {vdd*tbit4})
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
vtest test_source 0 pwl(0 {vdd*dac_test*supply_start} 10u {vdd*dac_test})
rtest test_source dac_test 1k

* next stage
cload out 0 100f
