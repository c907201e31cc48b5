fg_outmux block bench: on resistance, off load and off leakage
.include build/netlist/fg_outmux.spice
.param vcm={vdd*5/18}

* supplies, signal level and select levels
vddd vddd 0 {vddd}
vcm cm 0 {vcm}
vstep shift cm 0
vhigh high 0 {vddd}

* outp channel on: Ron
vp1 outp1 cm 0
vn1 outn1 cm 0
vt1 out1 shift 0
vsense1 high sense1 0
rp1 sense1 selp1 1k
rn1 0 seln1 1k
x1 vddd 0 outp1 outn1 out1 selp1 seln1 fg_outmux

* outn channel on: Ron
vp2 outp2 cm 0
vn2 outn2 cm 0
vt2 out2 shift 0
rp2 0 selp2 1k
vsense2 high sense2 0
rn2 sense2 seln2 1k
x2 vddd 0 outp2 outn2 out2 selp2 seln2 fg_outmux

* outn channel on, outp 0.1 V above: off leakage
vp3 outp3 cm 0.1
vn3 outn3 cm 0
cpad3 out3 0 10p
rp3 0 selp3 1k
rn3 high seln3 1k
x3 vddd 0 outp3 outn3 out3 selp3 seln3 fg_outmux

* outn channel on, outp 0.1 V below: off leakage
vp4 outp4 cm -0.1
vn4 outn4 cm 0
cpad4 out4 0 10p
rp4 0 selp4 1k
rn4 high seln4 1k
x4 vddd 0 outp4 outn4 out4 selp4 seln4 fg_outmux

* outn channel on: capacitance of the off outp channel
vp5 outp5 cm 0 ac 1
vn5 outn5 cm 0
cpad5 out5 0 10p
rp5 0 selp5 1k
rn5 high seln5 1k
x5 vddd 0 outp5 outn5 out5 selp5 seln5 fg_outmux

.control
set num_threads=1

* the default gmin of 1 pS across each junction would swamp the pA leakage
option gmin=1e-15

* ngspice keeps the old value on a failed meas, so each result starts at a
* sentinel and prints only when a measure replaced it
dc vstep -0.01 0.01 0.01
let outp_low = 1e30
let outp_high = 1e30
let outn_low = 1e30
let outn_high = 1e30
let leak_above = 1e30
let leak_below = 1e30
let select_outp = 1e30
let select_outn = 1e30
meas dc outp_low find i(vp1) at=-0.01 > /dev/null
meas dc outp_high find i(vp1) at=0.01 > /dev/null
meas dc outn_low find i(vn2) at=-0.01 > /dev/null
meas dc outn_high find i(vn2) at=0.01 > /dev/null
meas dc leak_above find i(vp3) at=0 > /dev/null
meas dc leak_below find i(vp4) at=0 > /dev/null
meas dc select_outp find i(vsense1) at=0 > /dev/null
meas dc select_outn find i(vsense2) at=0 > /dev/null

* Ron from a 20 mV step around the signal level
if outp_low < 1e29 & outp_high < 1e29
  let ron_outp = 0.02/(outp_high - outp_low)
  echo "ron_outp_ohm = $&ron_outp"
end
if outn_low < 1e29 & outn_high < 1e29
  let ron_outn = 0.02/(outn_high - outn_low)
  echo "ron_outn_ohm = $&ron_outn"
end

* leakage: the larger of the two directions
if leak_above < 1e29 & leak_below < 1e29
  let leak_na = abs(leak_above)*1e9
  if abs(leak_below) > abs(leak_above)
    let leak_na = abs(leak_below)*1e9
  end
  echo "leak_off_na = $&leak_na"
end

* current into a select held high, the pull-down's share included
if select_outp < 1e29 & select_outn < 1e29
  let select_outp_na = select_outp*1e9
  let select_outn_na = select_outn*1e9
  echo "select_high_na = $&select_outp_na"
  echo "select_high_na = $&select_outn_na"
end

* off capacitance from the outp current at 100 kHz
ac dec 10 10k 1meg
let cin_ff = 1e30
let cin_vector = -imag(i(vp5))/(2*pi*frequency)*1e15
meas ac cin_ff find cin_vector at=100k > /dev/null
if cin_ff < 1e29
  echo "cin_off_ff = $&cin_ff"
end
.endc
.end
