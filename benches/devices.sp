device figures of the core: tail headroom, gm of the pair and loads, noise shares

.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include build/netlist/fg_servo.spice
.include netlist/first_gauge.spice
.include benches/open_chain.spice
.include benches/bridge.spice
.include benches/fixture.spice
.include benches/static_mode.spice

* The extracted core renumbers its devices, so these probes need the schematic subcells.
xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en vbn vbn_loop first_gauge_open
vclose vbn vbn_loop 0
.options sparse

.control
set num_threads=1
alterparam bridge_noisy=0
reset
optran 0 1 0 1u 1m 20u
op
let vsd5 = v(vdda) - v(xfg.xamp.tail)
let vdsat5 = abs(@m.xfg.xamp.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let m5_headroom_mv = (vsd5 - vdsat5)*1000
let gm1_ms = (@m.xfg.xamp.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xfg.xamp.xm1b.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xfg.xamp.xm1c.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xfg.xamp.xm1d.msky130_fd_pr__pfet_01v8_lvt[gm])*1000
let gm3_ms = @m.xfg.xamp.xm3.msky130_fd_pr__nfet_01v8[gm]*1000

noise v(outp,outn) vemf lin 1 22.5k 22.5k 1
let gain = onoise_spectrum/inoise_spectrum
let vn_nv = inoise_spectrum*1e9

* device shares, referred to the input
let pair_thermal = 0
let pair_flicker = 0
foreach device xm1a xm1b xm1c xm1d xm2a xm2b xm2c xm2d
  let pair_thermal = pair_thermal + onoise.m.xfg.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt.id^2
  let pair_flicker = pair_flicker + "onoise.m.xfg.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt.1overf"^2
end
let load_thermal = 0
let load_flicker = 0
foreach device xm3 xm4
  let load_thermal = load_thermal + onoise.m.xfg.xamp.{$device}.msky130_fd_pr__nfet_01v8.id^2
  let load_flicker = load_flicker + "onoise.m.xfg.xamp.{$device}.msky130_fd_pr__nfet_01v8.1overf"^2
end
let switches = onoise.m.xfg.xinswitch.xmbp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xfg.xinswitch.xmbn.msky130_fd_pr__nfet_01v8^2
let m1m2_thermal_nv = sqrt(pair_thermal)/gain*1e9
let m1m2_flicker_nv = sqrt(pair_flicker)/gain*1e9
let m3m4_thermal_nv = sqrt(load_thermal)/gain*1e9
let m3m4_flicker_nv = sqrt(load_flicker)/gain*1e9
let switches_nv = sqrt(switches)/gain*1e9
let rest_nv = sqrt(vn_nv^2 - m1m2_thermal_nv^2 - m1m2_flicker_nv^2 - m3m4_thermal_nv^2 - m3m4_flicker_nv^2 - switches_nv^2)

echo "m5_headroom_mv = $&op1.m5_headroom_mv"
echo "gm1_ms = $&op1.gm1_ms"
echo "gm3_ms = $&op1.gm3_ms"
echo "vn_nv = $&vn_nv"
echo "m1m2_thermal_nv = $&m1m2_thermal_nv"
echo "m1m2_flicker_nv = $&m1m2_flicker_nv"
echo "m3m4_thermal_nv = $&m3m4_thermal_nv"
echo "m3m4_flicker_nv = $&m3m4_flicker_nv"
echo "switches_nv = $&switches_nv"
echo "rest_nv = $&rest_nv"
.endc
.end
