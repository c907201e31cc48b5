offset servo: input-referred noise at 22.5 kHz with the servo on, at 0 and at 50 mV of bridge offset

* The other leaves come from their extractions, so that preamp_servo judges the servo among drawn blocks.
.include build/extracted/fg_core.spice
.include build/extracted/fg_inswitch.spice
.include build/extracted/fg_outmux.spice
.include build/netlist/fg_servo.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice
.include benches/static_mode.spice

.nodeset v(xfg.xservo.vi)=0.45 v(outp)=0.5 v(outn)=0.5
xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en first_gauge
.options sparse

* Bridge resistors noiseless, as in the noise row. Each case tries up to three operating-point
* methods in turn, as servo_range.sp does, and keeps the first whose servo nodes lie within the
* rails and whose noise analysis's own gain agrees with the ac gain within 1 %: with the servo
* in the netlist ngspice has solved .noise in a stale pivot order (a noise gain 86 % off the ac
* gain at ff_hot with 50 mV of offset). With no attempt accepted the run prints no figure.
.control
set num_threads=1
alterparam bridge_noisy=0

* servo off, zero offset: the reference for the servo's share
alterparam servo_on=0
alterparam bridge_offset=0
set done = 0
foreach attempt 1 2 3
  if $done = 0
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
    if $op_good = 1
      ac lin 1 22.5k 22.5k
      let gain_ac = mag(v(outp) - v(outn))
      set gain_value = "$&gain_ac"
      noise v(outp,outn) vemf lin 1 22.5k 22.5k 1
      let gain_error = abs(onoise_spectrum/inoise_spectrum/$gain_value - 1)
      echo "servo_gain_error_off = $&gain_error"
      if gain_error < 0.01
        let vn = inoise_spectrum*1e9
        echo "servo_vn_off_nv = $&vn"
        set vn_off_value = "$&vn"
        set done = 1
      end
    end
    echo "attempt $attempt: within the rails $op_good, noise accepted $done"
  end
end
if $done = 0
  echo "no accepted noise run (off)"
  quit 1
end

* servo on, zero offset
alterparam servo_on=1
alterparam bridge_offset=0
set done = 0
foreach attempt 1 2 3
  if $done = 0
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
    if $op_good = 1
      ac lin 1 22.5k 22.5k
      let gain_ac = mag(v(outp) - v(outn))
      set gain_value = "$&gain_ac"
      noise v(outp,outn) vemf lin 1 22.5k 22.5k 1
      let gain_error = abs(onoise_spectrum/inoise_spectrum/$gain_value - 1)
      echo "servo_gain_error_zero = $&gain_error"
      if gain_error < 0.01
        let vn = inoise_spectrum*1e9
        echo "servo_vn_zero_nv = $&vn"
        let share = sqrt(vn^2 - $vn_off_value^2)
        echo "servo_share_nv = $&share"
        set done = 1
      end
    end
    echo "attempt $attempt: within the rails $op_good, noise accepted $done"
  end
end
if $done = 0
  echo "no accepted noise run (zero)"
  quit 1
end

* servo on, 50 mV of bridge offset
alterparam servo_on=1
alterparam bridge_offset=0.05
set done = 0
foreach attempt 1 2 3
  if $done = 0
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
    if $op_good = 1
      ac lin 1 22.5k 22.5k
      let gain_ac = mag(v(outp) - v(outn))
      set gain_value = "$&gain_ac"
      noise v(outp,outn) vemf lin 1 22.5k 22.5k 1
      let gain_error = abs(onoise_spectrum/inoise_spectrum/$gain_value - 1)
      echo "servo_gain_error_offset = $&gain_error"
      if gain_error < 0.01
        let vn = inoise_spectrum*1e9
        echo "servo_vn_offset_nv = $&vn"
        set done = 1
      end
    end
    echo "attempt $attempt: within the rails $op_good, noise accepted $done"
  end
end
if $done = 0
  echo "no accepted noise run (offset)"
  quit 1
end

.endc
.end
