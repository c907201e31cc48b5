input range: bridge offset at which the 22.5 kHz gain falls 1 dB, with the servo off and on

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include build/netlist/fg_servo.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice
.include benches/static_mode.spice

xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en first_gauge

* range_off_mv: servo off, a dc sweep of the bridge offset; the slope of outp - outn stands
* for the 22.5 kHz gain, the chain's poles lying far above 22.5 kHz. On each side the
* crossing nearest zero counts, and the smaller side is the range.
* range_on_mv: servo on, ac runs at offsets stepped by 5 mV from 50 to 150 mV, each sign,
* each from a reset and a stepped operating point (the servo's integrator sits on nA,
* where a plain Newton start can land on a wrong state). Each sign keeps the last offset
* whose gain is within 1 dB of the zero-offset gain, and the smaller sign is the range.
* If even 150 mV passes on both signs, 150 is printed: the range is at least that.
* If 50 mV already fails, nothing is printed: the range lies below the steps.
* A failed measure prints nothing, so the run fails.
.control
set num_threads=1

alterparam servo_on=0
alterparam bridge_offset=0
reset
dc vemf -10m 10m 0.1m
let gain_db = db(deriv(v(outp) - v(outn)))
meas dc off_zero_db find gain_db at=0
let off_limit_db = off_zero_db - 1
meas dc off_low when gain_db=off_limit_db cross=last from=-10m to=0
meas dc off_high when gain_db=off_limit_db cross=1 from=0 to=10m
let range_off = -off_low*1e3
if off_high*1e3 < range_off
  let range_off = off_high*1e3
end
echo "range_off_zero_db = $&off_zero_db"
let off_low_mv = off_low*1e3
let off_high_mv = off_high*1e3
echo "range_off_low_mv = $&off_low_mv"
echo "range_off_high_mv = $&off_high_mv"
echo "range_off_mv = $&range_off"

alterparam servo_on=1
alterparam bridge_offset=0
reset
optran 0 1 0 1u 1m 20u
op
ac lin 1 22.5k 22.5k
let gain_db = db(v(outp) - v(outn))
set gain_zero = "$&gain_db"
echo "range_on_zero_db = $&gain_db"
set range_on = 150
foreach sign 1 -1
  set last = 0
  foreach mv 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125 130 135 140 145 150
    let value = $sign * $mv / 1000
    set value = "$&value"
    alterparam bridge_offset=$value
    reset
    optran 0 1 0 1u 1m 20u
    op
    ac lin 1 22.5k 22.5k
    let change = $gain_zero - db(v(outp) - v(outn))
    echo "range_on_step = $value $&change"
    if change < 1
      set last = $mv
    else
      break
    end
  end
  echo "range_on_side_mv = $sign $last"
  if $last < $range_on
    set range_on = $last
  end
end
if $range_on > 0
  echo "range_on_mv = $range_on"
end
.endc
.end
