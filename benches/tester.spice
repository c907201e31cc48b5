* Production tester: serial commands to the controller's pins and the DC null of test_in

* One command of 8 bits, MSB first, then one clock with test_load high, at 10 MHz.
* The sources sit between _in and _out, so commands at different times chain in series.
.subckt serial_command clk_in clk_out data_in data_out load_in load_out
+ cmd=0 start=0 level=1.8 period=100n edge=2n
.param b7={floor(cmd/128)-2*floor(cmd/256)} b6={floor(cmd/64)-2*floor(cmd/128)}
.param b5={floor(cmd/32)-2*floor(cmd/64)} b4={floor(cmd/16)-2*floor(cmd/32)}
.param b3={floor(cmd/8)-2*floor(cmd/16)} b2={floor(cmd/4)-2*floor(cmd/8)}
.param b1={floor(cmd/2)-2*floor(cmd/4)} b0={cmd-2*floor(cmd/2)}
vclk clk_out clk_in pulse(0 {level} {start+period/2} {edge} {edge} {period/2-edge} {period} 9)
vload load_out load_in pulse(0 {level} {start+8*period} {edge} {edge} {period-edge} {100*period} 1)
vdata data_out data_in pwl(0 0 {start} 0 {start+edge} {level*b7}
+ {start+period} {level*b7} {start+period+edge} {level*b6}
+ {start+2*period} {level*b6} {start+2*period+edge} {level*b5}
+ {start+3*period} {level*b5} {start+3*period+edge} {level*b4}
+ {start+4*period} {level*b4} {start+4*period+edge} {level*b3}
+ {start+5*period} {level*b3} {start+5*period+edge} {level*b2}
+ {start+6*period} {level*b2} {start+6*period+edge} {level*b1}
+ {start+7*period} {level*b1} {start+7*period+edge} {level*b0}
+ {start+8*period} {level*b0} {start+8*period+edge} 0)
.ends serial_command

* pin drivers
.subckt tester_pin source pin vss
rout source pin 50
cpin pin vss 2p
.ends tester_pin

* Level store: the input is tracked from start to stop, then held. It loads nothing.
.subckt level_store in level vss start=0 stop=1u
einput sense vss in vss 1
vcontrol control vss pwl(0 0 {start} 0 {start+1n} 1 {stop} 1 {stop+1n} 0)
strack sense held control vss track
.model track sw(vt=0.5 vh=0 ron=10 roff=1e15)
chold held vss 1n
ebuffer level vss held vss 1
.ends level_store

* Crossing hold: the ramp is tracked until sense crosses reference between start and
* stop, rising for direction=1 and falling for direction=-1, and then held. The
* comparator reads high until start, so a sense already past the reference there gives
* no edge and no hold, and the tracking output stays high. The tester's comparator,
* latch and hold are test equipment, so they are ideal.
.subckt crossing_hold sense reference ramp level tracking vss start=0 stop=1u direction=1
bcompare crossed vss v = time <= start ? 1 :
+ (time < stop && direction*(v(sense) - v(reference)) > 0 ? 1 : 0)
acompare [crossed] [crossed_d] compare_in
.model compare_in adc_bridge(in_low=0.5 in_high=0.5)
alatch one crossed_d null null held_d tracking_d latch
.model latch d_dff(ic=0)
aone one high
.model high d_pullup
atrack [tracking_d] [tracking] track_out
.model track_out dac_bridge(out_low=0 out_high=1)
strack ramp hold tracking vss track
.model track sw(vt=0.5 vh=0 ron=10 roff=1e15)
chold hold vss 1n
ebuffer level vss hold vss 1
.ends crossing_hold
