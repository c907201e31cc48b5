input-referred noise spectrum and device shares, core from its schematic subcells

.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include build/netlist/fg_servo.spice
.include netlist/first_gauge.spice
.include benches/open_chain.spice
.include benches/bridge.spice
.include benches/fixture.spice
.include benches/static_mode.spice

* The shares probe devices by name, so the core is built from its schematic subcells.
xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en vbn vbn_loop first_gauge_open
vclose vbn vbn_loop 0
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam bridge_noisy=0
reset
optran 0 1 0 1u 1m 20u
op
noise v(outp,outn) vemf dec 10 100 1meg 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let total = inoise_spectrum

* device shares, referred to the input
let pair = 0*total
foreach device xm1a xm1b xm1c xm1d xm2a xm2b xm2c xm2d
  let pair = pair + onoise.m.xfg.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt^2
end
let loads = onoise.m.xfg.xamp.xm3.msky130_fd_pr__nfet_01v8^2 + onoise.m.xfg.xamp.xm4.msky130_fd_pr__nfet_01v8^2
let switches = onoise.m.xfg.xinswitch.xmbp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xfg.xinswitch.xmbn.msky130_fd_pr__nfet_01v8^2
let pair = sqrt(pair)/gain
let loads = sqrt(loads)/gain
let switches = sqrt(switches)/gain
wrdata noise_spectrum.txt total pair loads switches

* spot figure to check the sweep against, from its own reset and operating point, printed only
* when the noise's own gain agrees with the ac gain within 1 % (with fg_servo in the netlist
* ngspice has solved a second .noise in a stale pivot order)
reset
optran 0 1 0 1u 1m 20u
op
ac lin 1 22.5k 22.5k
let gain_ac = mag(v(outp) - v(outn))
set gain_ac_value = "$&gain_ac"
noise v(outp,outn) vemf lin 1 22.5k 22.5k
let gain_error = abs(onoise_spectrum/inoise_spectrum/$gain_ac_value - 1)
echo "noise_gain_error = $&gain_error"
if gain_error < 0.01
  let vn_nv = inoise_spectrum*1e9
  echo "vn_nv = $&vn_nv"
end
.endc
.end
