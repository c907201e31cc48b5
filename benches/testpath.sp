test mode through the controller: output offset, null, and each mux channel against the normal path

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice
.include benches/controller.spice
.include benches/tester.spice

xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en first_gauge

.model fg_testctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/fg_testctl.vvp"]
xctl vddd 0 test_clk test_data test_load rst_n sel_bridge sel_short sel_drive sel_outp sel_outn
+ fg_testctl_cosim

* Icarus runs one analysis per ngspice process, so the whole test is one transient:
* reset, inputs shorted and each output read at the pad, the null of test_in in drive
* mode, the tone on each mux channel, and the normal path from the bridge.
vrst rst_source 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0 1u 0 1.002u {vddd})
xshort_outp 0 clk1 0 data1 0 load1 serial_command cmd=165 start=2u level={vddd}
xshort_outn clk1 clk2 data1 data2 load1 load2 serial_command cmd=166 start=30u level={vddd}
xdrive_outp clk2 clk3 data2 data3 load2 load3 serial_command cmd=169 start=60u level={vddd}
xdrive_outn clk3 clk4 data3 data4 load3 load4 serial_command cmd=170 start=520u level={vddd}
xnormal clk4 clk_source data4 data_source load4 load_source serial_command cmd=160 start=830u
+ level={vddd}
xrst_pin rst_source rst_n 0 tester_pin
xclk_pin clk_source test_clk 0 tester_pin
xdata_pin data_source test_data 0 tester_pin
xload_pin load_source test_load 0 tester_pin
xnull outp outn test_level 0 null_hold centre={excitation/2} span=15m start=80u stop=240u

.options reltol=1e-5 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam test_tone=0.2m
alterparam tone_delay=250u
alterparam field_tone=0.2m
reset
tran 0.2u 1096u 0 0.2u

* output offset at the pad, inputs shorted, outp then outn
meas tran short_outp avg v(test_out) from=20u to=29u
meas tran short_outn avg v(test_out) from=50u to=59u
let output_offset_mv = (short_outp - short_outn)*1000
echo "output_offset_mv = $&output_offset_mv"

* null level of test_in against the bridge common mode
meas tran level_null avg v(test_level) from=245u to=250u
meas tran bridge_cm avg v(exc) from=245u to=250u
let null_mv = (level_null - bridge_cm/2)*1000
echo "null_mv = $&null_mv"

* A missed null leaves the tester tracking its ramp; then no data are written and the run fails.
meas tran tracking_at_tone find v(xnull.tracking) at=250u
if tracking_at_tone > 0.5
  echo "no null of test_in between 80 and 240 us"
else
* Five whole tone cycles (44.44 us each) after each command has settled:
* 1 drive on outp, 2 drive on outn, 3 normal path.
  let segment_outp = (time ge 294.44u)*(time le 517.5u)
  let segment_outn = (time ge 605.56u)*(time le 828.5u)
  let segment_normal = (time ge 872.22u)*(time le 1095.5u)
  let segment = segment_outp + 2*segment_outn + 3*segment_normal
  let vin = v(test_in)
  let vout = v(test_out)
  let emf = v(emf)
  let vp = v(outp)
  let vn = v(outn)
  wrdata testpath.txt segment vin vout emf vp vn
end
.endc
.end
