test mode through the controller: output offset, null, and each mux channel against the normal path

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

.model fg_testctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/fg_testctl.vvp"]
xctl vddd 0 test_clk test_data test_load rst_n sel_bridge sel_short sel_drive sel_outp sel_outn
+ fg_testctl_cosim

* Icarus runs one analysis per ngspice process, so the whole test is one transient:
* reset, inputs shorted and each output read at the pad, the null of test_in on each
* channel, the tone on each channel, and the normal path from the bridge.
vrst rst_source 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0 1u 0 1.002u {vddd})
xshort_outp 0 clk1 0 data1 0 load1 serial_command cmd=165 start=2u level={vddd}
xshort_outn clk1 clk2 data1 data2 load1 load2 serial_command cmd=166 start=30u level={vddd}
xnull_outp clk2 clk3 data2 data3 load2 load3 serial_command cmd=169 start=60u level={vddd}
xnull_outn clk3 clk4 data3 data4 load3 load4 serial_command cmd=170 start=232u level={vddd}
xtone_outp clk4 clk5 data4 data5 load4 load5 serial_command cmd=169 start=680u level={vddd}
xnormal clk5 clk_source data5 data_source load5 load_source serial_command cmd=160 start=950u
+ level={vddd}
xrst_pin rst_source rst_n 0 tester_pin
xclk_pin clk_source test_clk 0 tester_pin
xdata_pin data_source test_data 0 tester_pin
xload_pin load_source test_load 0 tester_pin

* crossing level: the mean of test_out on both channels with the inputs shorted
xstore_outp test_out stored_outp 0 level_store start=20u stop=29u
xstore_outn test_out stored_outn 0 level_store start=50u stop=59u
bcrossing crossing 0 v = (v(stored_outp) + v(stored_outn))/2

* Null of test_in from test_out alone. Each channel sees an up and a down ramp, so the
* lag of the output behind the ramp (the 10 pF pad) cancels in the mean, and the two
* channels cross the stored level on opposite slopes, so an error in that level cancels too.
.param centre={excitation/2} span=7.5m
vramp ramp 0 pwl(0 {centre-span} 70u {centre-span} 150u {centre+span} 230u {centre-span}
+ 240u {centre-span} 320u {centre+span} 400u {centre-span})
xup_outp test_out crossing ramp up_outp tracking_up_outp 0 crossing_hold
+ start=70u stop=150u direction=1
xdown_outp test_out crossing ramp down_outp tracking_down_outp 0 crossing_hold
+ start=150u stop=230u direction=-1
xup_outn test_out crossing ramp up_outn tracking_up_outn 0 crossing_hold
+ start=240u stop=320u direction=-1
xdown_outn test_out crossing ramp down_outn tracking_down_outn 0 crossing_hold
+ start=320u stop=400u direction=1
bnull null 0 v = (v(up_outp) + v(down_outp) + v(up_outn) + v(down_outn))/4

* test_in follows the ramp, then sits at the null from 400 us
vapply apply 0 pwl(0 0 400u 0 401u 1)
blevel test_level 0 v = v(ramp) + v(apply)*(v(null) - v(ramp))

.options reltol=1e-5 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam test_tone=0.2m
alterparam tone_delay=410u
alterparam field_tone=0.2m
reset
tran 0.2u 1219u 0 0.2u

* ngspice keeps the old value on a failed meas, so each result starts at a
* sentinel and prints only when a measure replaced it
let short_outp = 1e30
let short_outn = 1e30
let missed_up_outp = 1
let missed_down_outp = 1
let missed_up_outn = 1
let missed_down_outn = 1
let level_null = 1e30
let bridge_cm = 1e30

* output offset at the pad, inputs shorted, outp then outn
meas tran short_outp avg v(test_out) from=20u to=29u
meas tran short_outn avg v(test_out) from=50u to=59u
if short_outp < 1e29 & short_outn < 1e29
  let output_offset_mv = (short_outp - short_outn)*1000
  echo "output_offset_mv = $&output_offset_mv"
end

* each ramp must have crossed by its end
meas tran missed_up_outp find v(tracking_up_outp) at=150u
meas tran missed_down_outp find v(tracking_down_outp) at=230u
meas tran missed_up_outn find v(tracking_up_outn) at=320u
meas tran missed_down_outn find v(tracking_down_outn) at=400u
let missed = missed_up_outp + missed_down_outp + missed_up_outn + missed_down_outn

* null level of test_in against the bridge common mode
meas tran level_null find v(null) at=400u
meas tran bridge_cm avg v(exc) from=395u to=400u

* A missed null leaves test_in off its null for the tones; then no data are written and the run fails.
if missed > 0.5 | level_null > 1e29 | bridge_cm > 1e29
  echo "no null of test_in: a ramp between 70 and 400 us did not cross the stored level"
else
  let null_mv = (level_null - bridge_cm/2)*1000
  echo "null_mv = $&null_mv"

* lag of the ramp's crossings, up against down, which the mean cancels
  let lag_mv = (v(up_outp) - v(down_outp) + v(up_outn) - v(down_outn))/4*1000
  let null_lag_mv = 1e30
  meas tran null_lag_mv find lag_mv at=400u
  if null_lag_mv < 1e29
    echo "null_lag_mv = $&null_lag_mv"
  end

* Five whole tone cycles (44.44 us each) after each command has settled:
* 1 drive on outp, 2 drive on outn, 3 normal path.
  let segment_outn = (time ge 455u)*(time le 678u)
  let segment_outp = (time ge 725u)*(time le 948u)
  let segment_normal = (time ge 995u)*(time le 1218u)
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
