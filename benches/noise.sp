input-referred noise of the amplifier at 22.5 kHz, bridge resistors noiseless

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice

xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn first_gauge
.options sparse

.control
set num_threads=1
alterparam bridge_noisy=0
reset
op
let gm1_ms = (@m.xfg.xcore.xamp.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xfg.xcore.xamp.xm1b.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xfg.xcore.xamp.xm1c.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xfg.xcore.xamp.xm1d.msky130_fd_pr__pfet_01v8_lvt[gm])*1000
let gm3_ms = @m.xfg.xcore.xamp.xm3.msky130_fd_pr__nfet_01v8[gm]*1000

noise v(outp,outn) vemf lin 1 22.5k 22.5k 1
let gain = onoise_spectrum/inoise_spectrum
let vn_nv = inoise_spectrum*1e9

* device shares, referred to the input
let pair_thermal = 0
let pair_flicker = 0
foreach device xm1a xm1b xm1c xm1d xm2a xm2b xm2c xm2d
  let pair_thermal = pair_thermal + onoise.m.xfg.xcore.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt.id^2
  let pair_flicker = pair_flicker + "onoise.m.xfg.xcore.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt.1overf"^2
end
let load_thermal = 0
let load_flicker = 0
foreach device xm3 xm4
  let load_thermal = load_thermal + onoise.m.xfg.xcore.xamp.{$device}.msky130_fd_pr__nfet_01v8.id^2
  let load_flicker = load_flicker + "onoise.m.xfg.xcore.xamp.{$device}.msky130_fd_pr__nfet_01v8.1overf"^2
end
let switches = onoise.m.xfg.xinswitch.xmbp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xfg.xinswitch.xmbn.msky130_fd_pr__nfet_01v8^2
let m1m2_thermal_nv = sqrt(pair_thermal)/gain*1e9
let m1m2_flicker_nv = sqrt(pair_flicker)/gain*1e9
let m3m4_thermal_nv = sqrt(load_thermal)/gain*1e9
let m3m4_flicker_nv = sqrt(load_flicker)/gain*1e9
let switches_nv = sqrt(switches)/gain*1e9
let rest_nv = sqrt(vn_nv^2 - m1m2_thermal_nv^2 - m1m2_flicker_nv^2 - m3m4_thermal_nv^2 - m3m4_flicker_nv^2 - switches_nv^2)

echo "vn_nv = $&vn_nv"
echo "m1m2_thermal_nv = $&m1m2_thermal_nv"
echo "m1m2_flicker_nv = $&m1m2_flicker_nv"
echo "m3m4_thermal_nv = $&m3m4_thermal_nv"
echo "m3m4_flicker_nv = $&m3m4_flicker_nv"
echo "switches_nv = $&switches_nv"
echo "rest_nv = $&rest_nv"
echo "gm1_ms = $&op1.gm1_ms"
echo "gm3_ms = $&op1.gm3_ms"
.endc
.end
