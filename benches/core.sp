gain of the preamp core alone at 22.5 kHz

.include build/netlist/lvs/fg_core.spice

xcore vdda 0 inp inn outp outn iref en vbp fg_core

* supply, enable and reference
vdda vdda 0 {vdd}
ven en_drive 0 {vddd}
ren en_drive en 1k
iref iref 0 10u
rref iref 0 10meg
cref iref 0 1p

* 1 kOhm source on each input at the bridge common mode
vcm cm 0 0.6
vdp src_p cm dc 0 ac 0.5
vdn src_n cm dc 0 ac -0.5
rsp src_p inp 1k
rsn src_n inn 1k

* next stage
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
ac dec 20 1k 1meg
let vout = v(outp) - v(outn)
meas ac gain_db find vdb(vout) at=22.5k
echo "gain_db = $&gain_db"
.endc
.end
