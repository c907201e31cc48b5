fg_inswitch: input-referred noise at 22.5 kHz added by the switches in normal mode

.include build/netlist/fg_inswitch.spice
.include benches/bridge.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bridge with noiseless arms, so only the switches make noise
vexc exc 0 1.2
vemf emf 0 dc 0 ac 1
xbridge exc emf bridge_p bridge_n 0 bridge noisy=0

* normal mode, selects through 1 kOhm
vsel_bridge sel_bridge_drive 0 {vddd}
rsel_bridge sel_bridge_drive sel_bridge 1k
vsel_short sel_short_drive 0 0
rsel_short sel_short_drive sel_short 1k
vsel_drive sel_drive_drive 0 0
rsel_drive sel_drive_drive sel_drive 1k

* tester pad idle at 0.6 V through 50 Ohm
vtest test_level 0 0.6
rtest test_level test_in 50

xsw vdda vddd 0 bridge_p bridge_n test_in inp inn sel_bridge sel_short sel_drive fg_inswitch

* the core's input capacitance, 32.5 pF a side (extracted core at tt, differential drive)
cinp inp 0 32.5p
cinn inn 0 32.5p
.options sparse

.control
set num_threads=1
op
ac lin 1 22.5k 22.5k
let gain_ac = mag(v(inp) - v(inn))
set gain_value = "$&gain_ac"
noise v(inp,inn) vemf lin 1 22.5k 22.5k 1

* The noise run's own gain must agree with the ac run's, or the figure is not printed.
let gain_error = abs(onoise_spectrum/inoise_spectrum/$gain_value - 1)
echo "gain_error = $&gain_error"
if gain_error < 0.01
  let vn = inoise_spectrum*1e9
  echo "vn_nv = $&vn"
end
.endc
.end
