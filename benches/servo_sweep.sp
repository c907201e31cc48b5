gain at 22.5 kHz against DC bridge offset, with the offset servo off and on, for the datasheet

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

* Each point prints its mode, offset and gain in that order; the plot's reader fails on
* lists of unequal length. The operating points are taken as in servo_range.sp.
.control
set num_threads=1
foreach servo 0 1
  alterparam servo_on=$servo
  foreach offset -0.06 -0.05 -0.04 -0.03 -0.02 -0.01 -0.005 -0.002 0 0.002 0.005 0.01 0.02 0.03 0.04 0.05 0.06
    alterparam bridge_offset=$offset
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
    ac lin 1 22.5k 22.5k
    let gd = v(outp) - v(outn)
    let g22 = vdb(gd)
    echo "sweep_servo = $servo"
    echo "sweep_offset_v = $offset"
    echo "sweep_gain_db = $&g22"
    destroy all
  end
end
.endc
.end
