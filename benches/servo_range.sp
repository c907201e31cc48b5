offset servo on: gain at 22.5 kHz, high-pass corner and vdda current at 0 and +-50 mV of bridge offset

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include build/netlist/fg_servo.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice
.include benches/static_mode.spice

.nodeset v(xfg.xservo.vi)=0.45 v(outp)=0.5 v(outn)=0.5
xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en first_gauge

* Each offset takes its operating point by up to three methods in turn (stepped Newton,
* gmin stepping, transient), guided by nodesets at the integrator's reset level and the output
* common mode, and keeps the first whose servo nodes all lie within the rails (0.1 V beyond
* them). ngspice has converged on states that no power-up reaches, with a boost node at 2.26 V
* on a 1.98 V supply; each single method did so at one corner or another. With no method
* within the rails the run prints no figure and fails.
* A failed measure prints nothing, so the run fails; the zero-offset gain is kept in a
* variable, since each analysis starts a new plot.
.control
set num_threads=1
alterparam servo_on=1

alterparam bridge_offset=0
set op_good = 0
foreach attempt 1 2 3
  if $op_good = 0
    reset
    if $attempt = 1
      optran 0 1 0 1u 1m 20u
    end
    if $attempt = 2
      optran 1 0 1 1u 1m 20u
    end
    if $attempt = 3
      optran 1 1 1 1u 10m 20u
    end
    op
    set op_good = 1
    foreach node vi vm tf sfa sfb dfa dfb ka kb ya pa pb2 nq da db sia sib ska skb thg nb
      let node_v = 1e3
      let node_v = xfg.xservo.{$node}
      if node_v > v(vdda) + 0.1
        set op_good = 0
      end
      if node_v < -0.1
        set op_good = 0
      end
    end
    echo "operating point: attempt $attempt, within the rails $op_good"
  end
end
if $op_good = 0
  echo "no operating point within the rails"
  quit 1
end
let idda = -i(vdda)*1e6
let vres = (v(outp) - v(outn))*1e3
echo "servo_vout_zero_mv = $&vres"
echo "servo_idda_zero_ua = $&idda"
ac dec 40 10 100k
let vout = v(outp) - v(outn)
meas ac g0 find vdb(vout) at=22.5k
meas ac f0 when vdb(vout)=g0-3 cross=1
echo "servo_corner_hz = $&f0"
echo "servo_gain_zero_db = $&g0"
set gain_zero = "$&g0"

alterparam bridge_offset=-0.05
set op_good = 0
foreach attempt 1 2 3
  if $op_good = 0
    reset
    if $attempt = 1
      optran 0 1 0 1u 1m 20u
    end
    if $attempt = 2
      optran 1 0 1 1u 1m 20u
    end
    if $attempt = 3
      optran 1 1 1 1u 10m 20u
    end
    op
    set op_good = 1
    foreach node vi vm tf sfa sfb dfa dfb ka kb ya pa pb2 nq da db sia sib ska skb thg nb
      let node_v = 1e3
      let node_v = xfg.xservo.{$node}
      if node_v > v(vdda) + 0.1
        set op_good = 0
      end
      if node_v < -0.1
        set op_good = 0
      end
    end
    echo "operating point: attempt $attempt, within the rails $op_good"
  end
end
if $op_good = 0
  echo "no operating point within the rails"
  quit 1
end
let idda = -i(vdda)*1e6
let vres = (v(outp) - v(outn))*1e3
echo "servo_vout_minus_mv = $&vres"
echo "servo_idda_ua = $&idda"
ac dec 40 10 100k
let vout = v(outp) - v(outn)
meas ac gm find vdb(vout) at=22.5k
meas ac fm when vdb(vout)=gm-3 cross=1
echo "servo_corner_hz = $&fm"
echo "servo_gain_db = $&gm"
let change = abs(gm - $gain_zero)
echo "servo_gain_change_db = $&change"

alterparam bridge_offset=0.05
set op_good = 0
foreach attempt 1 2 3
  if $op_good = 0
    reset
    if $attempt = 1
      optran 0 1 0 1u 1m 20u
    end
    if $attempt = 2
      optran 1 0 1 1u 1m 20u
    end
    if $attempt = 3
      optran 1 1 1 1u 10m 20u
    end
    op
    set op_good = 1
    foreach node vi vm tf sfa sfb dfa dfb ka kb ya pa pb2 nq da db sia sib ska skb thg nb
      let node_v = 1e3
      let node_v = xfg.xservo.{$node}
      if node_v > v(vdda) + 0.1
        set op_good = 0
      end
      if node_v < -0.1
        set op_good = 0
      end
    end
    echo "operating point: attempt $attempt, within the rails $op_good"
  end
end
if $op_good = 0
  echo "no operating point within the rails"
  quit 1
end
let idda = -i(vdda)*1e6
let vres = (v(outp) - v(outn))*1e3
echo "servo_vout_plus_mv = $&vres"
echo "servo_idda_ua = $&idda"
ac dec 40 10 100k
let vout = v(outp) - v(outn)
meas ac gp find vdb(vout) at=22.5k
meas ac fp when vdb(vout)=gp-3 cross=1
echo "servo_corner_hz = $&fp"
echo "servo_gain_db = $&gp"
let change = abs(gp - $gain_zero)
echo "servo_gain_change_db = $&change"
.endc
.end
