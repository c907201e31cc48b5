* Bench fixture: supplies, bridge, reference, tester pad and loads
.param bridge_noisy=1
.param power_up=0 ramp_time=10u
.param excitation=1.2
.param field_tone=0 test_level={excitation/2} test_tone=0 tone_delay=0

* supplies
vdda vdda 0 dc {vdd} ac 0 pwl(0 {vdd*(1-power_up)} {ramp_time} {vdd})
vddd vddd 0 dc {vddd} pwl(0 {vddd*(1-power_up)} {ramp_time} {vddd})

* sensor
vexc exc 0 {excitation}
vemf emf 0 dc 0 ac 1 sin(0 {field_tone} 22.5k)
xbridge exc emf bridge_p bridge_n 0 bridge noisy={bridge_noisy}

* 10 uA reference drawn out of iref
iref iref 0 10u
rref iref 0 10meg
cref iref 0 1p

* tester pad: a tone on the DC level at test_level, through the tester's 50 Ohm
vtone test_source test_level dc 0 sin(0 {test_tone} 22.5k {tone_delay})
rtest test_source test_in 50

* next stage and pad
cload_p outp 0 2p
cload_n outn 0 2p
cpad test_out 0 10p
