fg_inswitch block bench: on-resistance, vtref, idle current, break-before-make
.include build/netlist/fg_inswitch.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0

* bridge sides, 1 kOhm each at 0.6 V
Vbridge bridge_mid 0 0.6
Rbridge_p bridge_mid bridge_p 1k
Rbridge_n bridge_mid bridge_n 1k

* tester on the test-input pad
Vtester tester 0 {vdd/3}
Rtester tester test_in 50

* selects through 1 kOhm, 1 ns edges: normal, drive at 100 ns, normal at 600 ns
Vsel_bridge sel_bridge_source 0 dc {vddd} pwl(0 {vddd} 100n {vddd} 101n 0 600n 0 601n {vddd})
Vsel_short sel_short_source 0 dc 0 pwl(0 0 1u 0)
Vsel_drive sel_drive_source 0 dc 0 pwl(0 0 100n 0 101n {vddd} 600n {vddd} 601n 0)
Rsel_bridge sel_bridge_source sel_bridge 1k
Rsel_short sel_short_source sel_short 1k
Rsel_drive sel_drive_source sel_drive 1k

X1 vdda vddd vss bridge_p bridge_n test_in inp inn sel_bridge sel_short sel_drive fg_inswitch

* input pair gates
Cpair_p inp 0 35p
Cpair_n inn 0 35p

* on-resistance probe
Iprobe 0 inp dc 0

* step marker: an operating point that does not finish leaves the old plot, so each figure checks its step number and mode
Vstep step 0 dc 0
Rstep step 0 1k

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
save v(inp) v(inn) v(bridge_p) v(test_in) v(x1.vtref) v(x1.gate_bridge) v(x1.gate_short) v(x1.gate_drive) v(step) v(vddd) i(vdda) i(vddd)
+ i(vsel_bridge) i(vsel_short) i(vsel_drive)

* normal mode
alter vstep dc=1
alter iprobe dc=10u
op
let normal = v(x1.gate_bridge) gt 1 & v(x1.gate_short) lt 0.1 & v(x1.gate_drive) lt 0.1
if v(step) gt 0.5 & normal
  let ron_bridge_ohm = (v(inp) - v(bridge_p)) / 10u
  let idd_normal_ua = -(i(vdda) + i(vddd)) * 1e6
  echo "ron_bridge_ohm = $&ron_bridge_ohm"
  echo "idd_normal_ua = $&idd_normal_ua"
  let select_high_na = -i(vsel_bridge)*1e9
  echo "select_high_na = $&select_high_na"
end
let select_level = v(vddd)
set select_high = "$&select_level"

* short mode, vtref unloaded
alter vsel_bridge dc=0
alter vsel_short dc=$select_high
alter vstep dc=2
alter iprobe dc=0
op
let short = v(x1.gate_bridge) lt 0.1 & v(x1.gate_short) gt 1 & v(x1.gate_drive) lt 0.1
if v(step) gt 1.5 & short
  let vtref_v = v(x1.vtref)
  set vtref_unloaded = "$&vtref_v"
  echo "vtref_v = $&vtref_v"
  let select_high_na = -i(vsel_short)*1e9
  echo "select_high_na = $&select_high_na"
end

* short mode, 1 uA into vtref through Msp
alter vstep dc=3
alter iprobe dc=1u
op
let short = v(x1.gate_bridge) lt 0.1 & v(x1.gate_short) gt 1 & v(x1.gate_drive) lt 0.1
if v(step) gt 2.5 & short
  let ron_short_ohm = (v(inp) - v(x1.vtref)) / 1u
  echo "ron_short_ohm = $&ron_short_ohm"
  if $?vtref_unloaded
    let vtref_rout_ohm = (v(x1.vtref) - $vtref_unloaded) / 1u
    echo "vtref_rout_ohm = $&vtref_rout_ohm"
  end
end

* drive mode
alter vsel_short dc=0
alter vsel_drive dc=$select_high
alter vstep dc=4
alter iprobe dc=10u
op
let drive = v(x1.gate_bridge) lt 0.1 & v(x1.gate_short) lt 0.1 & v(x1.gate_drive) gt 1
if v(step) gt 3.5 & drive
  let ron_drive_ohm = (v(inp) - v(test_in)) / 10u
  echo "ron_drive_ohm = $&ron_drive_ohm"
  let select_high_na = -i(vsel_drive)*1e9
  echo "select_high_na = $&select_high_na"
end

* normal -> drive -> normal
alter vsel_bridge dc=$select_high
alter vsel_drive dc=0
alter iprobe dc=0
tran 20p 1u 0 20p
let bridge_off = -1
let drive_on = -1
let drive_off = -1
let bridge_on = -1
meas tran bridge_off when v(x1.gate_bridge)=0.3 fall=1
meas tran drive_on when v(x1.gate_drive)=0.3 rise=1
meas tran drive_off when v(x1.gate_drive)=0.3 fall=1
meas tran bridge_on when v(x1.gate_bridge)=0.3 rise=1
if bridge_off gt 0 & drive_on gt 0 & drive_off gt 0 & bridge_on gt 0
  let bbm_ns = min(drive_on - bridge_off, bridge_on - drive_off) * 1e9
  echo "bbm_ns = $&bbm_ns"
end
.endc
.end
