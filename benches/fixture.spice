* Bench fixture: supplies, bridge, reference, tester pad and loads
.param bridge_noisy=1 bridge_offset=0
.param power_up=0 ramp_time=10u
.param excitation=1.2
.param field_tone=0 test_level={excitation/2} test_tone=0 tone_delay=0
.param enable_start=1 enable_final=1 enable_time=1 enable_pulse=1

* supplies
vdda vdda 0 dc {vdd} ac 0 pwl(0 {vdd*(1-power_up)} {ramp_time} {vdd})
vddd vddd 0 dc {vddd} pwl(0 {vddd*(1-power_up)} {ramp_time} {vddd})

* sensor
vexc exc 0 {excitation}
* bridge_offset is a DC offset of the bridge's EMF, so all four arms share it.
vemf emf 0 dc {bridge_offset} ac 1 sin({bridge_offset} {field_tone} 22.5k)
xbridge exc emf bridge_p bridge_n 0 bridge noisy={bridge_noisy}

* enable through 1 kOhm: enable_start, enable_final from enable_time, back to enable_start
* after enable_pulse
ven en_drive 0 dc {enable_final*vddd}
+ pwl(0 {enable_start*vddd*(1-power_up)} {ramp_time} {enable_start*vddd}
+ {enable_time} {enable_start*vddd} {enable_time+10n} {enable_final*vddd}
+ {enable_time+enable_pulse} {enable_final*vddd} {enable_time+enable_pulse+10n} {enable_start*vddd})
ren en_drive en 1k

* servo_en through 1 kOhm, low unless a bench sets servo_on; every locked row runs with it low
.param servo_on=0
vservo servo_drive 0 dc {servo_on*vddd} pwl(0 {servo_on*vddd*(1-power_up)} {ramp_time} {servo_on*vddd})
rservo servo_drive servo_en 1k

* 10 uA reference drawn out of iref
* Its current falls to zero as the pin nears vss, so it never pulls the pin below vss when vdda
* ramps or the pin opens. It makes no noise, as the reference's noise is the chip's to set, and it
* is off while en is low, as the chip's is.
vref_on ref_on 0 dc {enable_final}
+ pwl(0 {enable_start} {enable_time} {enable_start} {enable_time+10n} {enable_final}
+ {enable_time+enable_pulse} {enable_final} {enable_time+enable_pulse+10n} {enable_start})
bref iref 0 i = 10u*v(ref_on)*(1 - exp(-max(v(iref), 0)/25m))
rref iref 0 10meg
cref iref 0 1p

* tester pad: a tone on the DC level at test_level, through the tester's 50 Ohm
vtone test_source test_level dc 0 sin(0 {test_tone} 22.5k {tone_delay})
rtest test_source test_in 50

* next stage and pad
cload_p outp 0 2p
cload_n outn 0 2p
cpad test_out 0 10p
