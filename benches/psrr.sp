differential PSRR from vdda at 22.5 kHz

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

.control
set num_threads=1
ac lin 1 22.5k 22.5k
let gain = mag(v(outp) - v(outn))

alter @vemf[acmag] = 0
alter @vdda[acmag] = 1
ac lin 1 22.5k 22.5k
let supply_gain = mag(v(outp) - v(outn))
let psrr_db = db(ac1.gain/supply_gain)
echo "psrr_db = $&psrr_db"
.endc
.end
