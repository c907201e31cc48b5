whole chain from power-up with a 50 uT field tone at 22.5 kHz

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice

xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn first_gauge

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

let emf = v(emf)
let vout = v(outp) - v(outn)
wrdata chain.txt emf vout
.endc
.end
