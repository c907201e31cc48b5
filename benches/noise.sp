input-referred noise of the amplifier at 22.5 kHz, bridge resistors noiseless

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
.options sparse

* The noise starts from a reset and a stepped operating point, after an ac run, and is
* printed only when its own gain agrees with the ac gain within 1 %: with fg_servo in the
* netlist, ngspice has solved .noise in a stale pivot order and printed 865 nV/rtHz.

.control
set num_threads=1
alterparam bridge_noisy=0
reset
optran 0 1 0 1u 1m 20u
op
ac lin 1 22.5k 22.5k
let gain_ac = mag(v(outp) - v(outn))
set gain_ac_value = "$&gain_ac"
noise v(outp,outn) vemf lin 1 22.5k 22.5k 1
let gain_error = abs(onoise_spectrum/inoise_spectrum/$gain_ac_value - 1)
echo "noise_gain_error = $&gain_error"
if gain_error < 0.01
  let vn_nv = inoise_spectrum*1e9
  echo "vn_nv = $&vn_nv"
end
.endc
.end
