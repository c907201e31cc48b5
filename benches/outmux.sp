fg_outmux: 22.5 kHz transfer of each channel into the test-output pad, against the pad alone

.include build/netlist/fg_outmux.spice

* supplies
vddd vddd 0 {vddd}

* The core's outputs: their common mode, vdda x 5/18, through the core's output resistance,
* 34 kOhm a side (extracted core at tt). The selected channel carries the tone.
.param tone_outp=1 tone_outn=0 select_outp=1 select_outn=0
vsource_p source_p 0 dc {vdd*5/18} ac {tone_outp}
rsource_p source_p outp 34k
vsource_n source_n 0 dc {vdd*5/18} ac {tone_outn}
rsource_n source_n outn 34k

* the same source into the pad alone
vsource_ref source_ref 0 dc {vdd*5/18} ac 1
rsource_ref source_ref pad_ref 34k
cpad_ref pad_ref 0 10p

* selects through 1 kOhm
vsel_outp sel_outp_drive 0 {select_outp*vddd}
rsel_outp sel_outp_drive sel_outp 1k
vsel_outn sel_outn_drive 0 {select_outn*vddd}
rsel_outn sel_outn_drive sel_outn 1k

xmux vddd 0 outp outn test_out sel_outp sel_outn fg_outmux
cpad test_out 0 10p

.control
set num_threads=1

* outp selected
op
ac lin 1 22.5k 22.5k
let error = (mag(v(test_out))/mag(v(pad_ref)) - 1)*100
echo "error_pct = $&error"

* outn selected
alterparam tone_outp=0
alterparam tone_outn=1
alterparam select_outp=0
alterparam select_outn=1
reset
op
ac lin 1 22.5k 22.5k
let error = (mag(v(test_out))/mag(v(pad_ref)) - 1)*100
echo "error_pct = $&error"
.endc
.end
