offset servo: settling of outp - outn with 50 mV of bridge offset, from power-up and after short mode

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include build/netlist/fg_servo.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice

xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en first_gauge

* Selects through 1 kOhm: normal mode from power-up, short mode from 6 to 7 ms, normal again.
vsel_bridge sel_bridge_drive 0 pwl(0 0 {ramp_time} {vddd} 6m {vddd} 6.00001m 0 7m 0 7.00001m {vddd})
rsel_bridge sel_bridge_drive sel_bridge 1k
vsel_short sel_short_drive 0 pwl(0 0 6.00002m 0 6.00003m {vddd} 6.99998m {vddd} 6.99999m 0)
rsel_short sel_short_drive sel_short 1k
vsel_drive sel_drive_drive 0 0
rsel_drive sel_drive_drive sel_drive 1k
vsel_outp sel_outp_drive 0 0
rsel_outp sel_outp_drive sel_outp 1k
vsel_outn sel_outn_drive 0 0
rsel_outn sel_outn_drive sel_outn 1k
vtest test_level 0 dc {test_level}

* Each record: the final level is the mean of its last 0.5 ms, and the settling time is the
* last time outp - outn is 1 mV from it. A failed measure prints nothing, so the run fails.
.control
set num_threads=1
alterparam power_up=1
alterparam servo_on=1
foreach offset 0.05 -0.05
  alterparam bridge_offset=$offset
  reset
  tran 2u 12m 0 5u uic
  let vout = v(outp) - v(outn)
  meas tran final_up avg vout from=5.5m to=6m
  let dev_up = abs(vout - final_up)
  meas tran t_up when dev_up=1m fall=last from=0 to=6m
  meas tran final_mode avg vout from=11.5m to=12m
  let dev_mode = abs(vout - final_mode)
  meas tran t_mode when dev_mode=1m fall=last from=7m to=12m
  let settle_up_ms = t_up*1e3
  let settle_mode_ms = (t_mode - 7m)*1e3
  echo "servo_settle_ms = $&settle_up_ms"
  echo "servo_settle_ms = $&settle_mode_ms"
  destroy all
end
.endc
.end
