* Bench fixture: supplies, bridge, reference, selects, tester and loads
* Modes change with alterparam and reset.
.param bridge_noisy=1
.param select_bridge=1 select_short=0 select_drive=0 select_outp=0 select_outn=0
.param power_up=0 ramp_time=10u
.param excitation=1.2
.param field_tone=0 test_level={excitation/2} test_ramp=0 test_tone=0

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

* selects through 1 kOhm
vsel_bridge sel_bridge_drive 0 dc {select_bridge*vddd}
+ pwl(0 {select_bridge*vddd*(1-power_up)} {ramp_time} {select_bridge*vddd})
rsel_bridge sel_bridge_drive sel_bridge 1k
vsel_short sel_short_drive 0 {select_short*vddd}
rsel_short sel_short_drive sel_short 1k
vsel_drive sel_drive_drive 0 {select_drive*vddd}
rsel_drive sel_drive_drive sel_drive 1k
vsel_outp sel_outp_drive 0 {select_outp*vddd}
rsel_outp sel_outp_drive sel_outp 1k
vsel_outn sel_outn_drive 0 {select_outn*vddd}
rsel_outn sel_outn_drive sel_outn 1k

* tester: DC level near the bridge common mode, an optional slow ramp, a tone on top
vtest test_level 0 dc {test_level} pwl(0 {test_level-test_ramp} 20u {test_level-test_ramp} 180u {test_level+test_ramp})
vtone test_source test_level dc 0 sin(0 {test_tone} 22.5k)
rtest test_source test_in 50

* next stage and pad
cload_p outp 0 2p
cload_n outn 0 2p
cpad test_out 0 10p
