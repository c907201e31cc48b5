* Selects driven from bench sources through 1 kOhm, for benches that change no
* mode through the controller, and the tester idle at a fixed level
* Modes change with alterparam and reset.
.param select_bridge=1 select_short=0 select_drive=0 select_outp=0 select_outn=0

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

* tester idle
vtest test_level 0 dc {test_level}
