input-referred noise of the amplifier at 22.5 kHz, bridge resistors noiseless

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice
.include benches/static_mode.spice

xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en first_gauge
.options sparse

.control
set num_threads=1
alterparam bridge_noisy=0
reset
noise v(outp,outn) vemf lin 1 22.5k 22.5k 1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
.endc
.end
