gain from test_in to test_out on each mux channel against the normal path

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice

xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn first_gauge

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* normal path at the tone frequency
ac lin 1 22.5k 22.5k
let gp = v(outp)/v(emf)
let gn = v(outn)/v(emf)
let gd = (v(outp) - v(outn))/v(emf)
wrdata normal.txt gp gn gd

* drive mode, one mux channel at a time
alterparam select_bridge=0
alterparam select_drive=1
foreach channel outp outn
  strcmp on_outn $channel outn
  if $on_outn = 0
    alterparam select_outp=0
    alterparam select_outn=1
  else
    alterparam select_outp=1
  end

* The tester nulls the output first with a slow ramp of the DC level of test_in.
  alterparam test_level={excitation/2}
  alterparam test_ramp=15m
  alterparam test_tone=0
  reset
  tran 0.2u 200u
  let vout = v(outp) - v(outn)
  let t_null = 0
  meas tran t_null when vout=0
  if t_null = 0
    echo "no null found on $channel"
    break
  end
  meas tran level_null find v(test_level) at=t_null
  echo "null_$channel = $&level_null"

* then applies its tone at that level
  alterparam test_level=$&level_null
  alterparam test_ramp=0
  alterparam test_tone=0.2m
  reset
  tran 0.2u 490u
  let vin = v(test_in)
  let vout = v(test_out)
  wrdata testpath_{$channel}.txt vin vout
end
.endc
.end
