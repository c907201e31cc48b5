common-mode loop gain by Tian's method, with and without the pad on either output

.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include build/netlist/fg_servo.spice
.include netlist/first_gauge.spice
.include benches/open_chain.spice
.include benches/bridge.spice
.include benches/fixture.spice
.include benches/static_mode.spice

xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en vbn vbn_loop first_gauge_open

vtian vbn vbn_loop dc 0 ac 1
itian 0 vbn_loop dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach case normal pad_outp pad_outn
  strcmp on_outp $case pad_outp
  strcmp on_outn $case pad_outn
  if $on_outp = 0
    alterparam select_outp=1
  end
  if $on_outn = 0
    alterparam select_outp=0
    alterparam select_outn=1
  end
  reset
  alter @vemf[acmag] = 0
  alter @vtian[acmag] = 1
  alter @itian[acmag] = 0
  ac dec 20 0.01 1g
  let tian_v = v(vbn_loop)
  set voltage_run = $curplot
  alter @vtian[acmag] = 0
  alter @itian[acmag] = 1
  ac dec 20 0.01 1g
  let tian_i = i(vtian)
  let tian_v = {$voltage_run}.tian_v
  wrdata cmloop_{$case}.txt tian_v tian_i
end
.endc
.end
