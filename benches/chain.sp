whole chain from power-up with a 50 uT field tone at 22.5 kHz, controller in normal mode

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include build/netlist/fg_servo.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice
.include benches/controller.spice
.include benches/tester.spice

xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en first_gauge

* controller from power-up, with the reset released after the supplies
.model fg_testctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/fg_testctl.vvp"]
xctl vddd 0 test_clk test_data test_load rst_n sel_bridge sel_short sel_drive sel_outp sel_outn
+ fg_testctl_cosim
vrst rst_source 0 pwl(0 0 20u 0 20.002u {vddd})
xrst_pin rst_source rst_n 0 tester_pin

* tester idle
vtest test_level 0 dc {test_level}
xclk_pin 0 test_clk 0 tester_pin
xdata_pin 0 test_data 0 tester_pin
xload_pin 0 test_load 0 tester_pin

* The tone is 42.5 uVrms on 0.6 V nodes, so tolerances are far below the defaults.
.options reltol=1e-5 vntol=1e-9 abstol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam power_up=1
alterparam field_tone={0.85*50e-6*sqrt(2)}
reset
tran 0.1u 600u 0 0.5u

* start-up: supplies at 90% until the output common mode stays within 10 mV
let vcm = (v(outp) + v(outn))/2
meas tran vcm_final avg vcm from=500u to=600u
let vcm_deviation = abs(vcm - vcm_final)
meas tran t_settled when vcm_deviation=10m fall=last
let startup_us = (t_settled - 0.9*10u)*1e6
echo "startup_us = $&startup_us"

* Selects during the 10 us supply ramp: the highest level of the four that reset holds
* low. sel_bridge is left out because reset drives it high as soon as the controller's
* output stage works (from about 0.75 V of vddd at ss_cold), so its rise is not a float.
let select_low_max = max(max(v(sel_short), v(sel_drive)), max(v(sel_outp), v(sel_outn)))
let select_ramp_max_v = 1e30
meas tran select_ramp_max_v max select_low_max from=0 to=10u
if select_ramp_max_v < 1e29
  echo "select_ramp_max_v = $&select_ramp_max_v"
end

* The controller must hold normal mode with the mux off for the whole record,
* else the record is not written and the run fails.
let normal_mode = v(sel_bridge) - v(sel_short) - v(sel_drive) - v(sel_outp) - v(sel_outn)
meas tran normal_least min normal_mode from=25u to=600u
meas tran vddd_final avg v(vddd) from=500u to=600u
if normal_least < 0.9*vddd_final
  echo "the controller left normal mode: $&normal_least V"
else
  let emf = v(emf)
  let vout = v(outp) - v(outn)
  wrdata chain.txt emf vout
end
.endc
.end
