fg_outmux block bench: break-before-make from outp to outn and back
.include build/netlist/fg_outmux.spice
.include benches/controller.spice
.param vcm={vdd*5/18}

* supplies and the core's outputs, 10 mV apart through about their output resistance
vddd vddd 0 {vddd}
vp source_p 0 {vcm+0.005}
vn source_n 0 {vcm-0.005}

* outp to outn at 20 ns, back to outp at 60 ns, both selects switching together
.param edge=1n
vsel_p select_p 0 pwl(0 {vddd} 20n {vddd} {20n+edge} 0 60n 0 {60n+edge} {vddd})
vsel_n select_n 0 pwl(0 0 20n 0 {20n+edge} {vddd} 60n {vddd} {60n+edge} 0)

* selects through the bench's 1 kOhm drivers
rp1 source_p outp1 17k
rn1 source_n outn1 17k
cp1 outp1 0 2p
cn1 outn1 0 2p
cpad1 out1 0 10p
rsel_p1 select_p sel_p1 1k
rsel_n1 select_n sel_n1 1k
x1 vddd 0 outp1 outn1 out1 sel_p1 sel_n1 fg_outmux

* selects from the controller's output inverters, with the flops' 0.2 ns edges
vflop_p flop_p 0 pwl(0 0 20n 0 20.2n {vddd} 60n {vddd} 60.2n 0)
vflop_n flop_n 0 pwl(0 {vddd} 20n {vddd} 20.2n 0 60n 0 60.2n {vddd})
rp2 source_p outp2 17k
rn2 source_n outn2 17k
cp2 outp2 0 2p
cn2 outn2 0 2p
cpad2 out2 0 10p
xdrive_p2 flop_p sel_p2 vddd 0 fg_testctl_output
xdrive_n2 flop_n sel_n2 vddd 0 fg_testctl_output
x2 vddd 0 outp2 outn2 out2 sel_p2 sel_n2 fg_outmux

.control
set num_threads=1
save v(vddd) v(sel_p1) v(sel_n1) v(sel_p2) v(sel_n2)
+ v(x1.outp_enable) v(x1.outp_disable) v(x1.outn_enable) v(x1.outn_disable)
+ v(x2.outp_enable) v(x2.outp_disable) v(x2.outn_enable) v(x2.outn_disable)
tran 2p 100n 0 2p

* A channel is on while its NMOS gate is above 0.35 V or its PMOS gate is more than
* 0.35 V under vddd. Both on at once would short outp to outn through test_out.
let supply = mean(v(vddd))
let high_threshold = supply - 0.35
let half = supply/2
let full = 0.9*supply

foreach case 1 2
  let on_outp = (v(x{$case}.outp_enable) gt 0.35) | (v(x{$case}.outp_disable) lt high_threshold)
  let on_outn = (v(x{$case}.outn_enable) gt 0.35) | (v(x{$case}.outn_disable) lt high_threshold)
  let both_on = on_outp * on_outn

* ngspice keeps the old value on a failed meas, so each result starts at a
* sentinel and prints only when a measure replaced it
  let overlap = 1e30
  let select_n_rise = 1e30
  let select_p_rise = 1e30
  let outn_off = 1e30
  let outp_off = 1e30
  let outn_on = 1e30
  let outp_on = 1e30
  let outn_full = 1e30
  let outp_full = 1e30
  meas tran overlap integ both_on from=1n to=100n
  meas tran select_n_rise when v(sel_n{$case})=half rise=1
  meas tran select_p_rise when v(sel_p{$case})=half rise=1
  meas tran outp_off when on_outp=0.5 fall=1
  meas tran outn_on when on_outn=0.5 rise=1
  meas tran outn_off when on_outn=0.5 fall=1
  meas tran outp_on when on_outp=0.5 rise=1
  meas tran outn_full when v(x{$case}.outn_enable)=full rise=1
  meas tran outp_full when v(x{$case}.outp_enable)=full rise=1

  if overlap < 1e29
    let overlap_ns = overlap*1e9
    echo "overlap_ns = $&overlap_ns"
  end
  if outp_off < 1e29 & outn_on < 1e29 & outn_off < 1e29 & outp_on < 1e29
    let gap_ns = min(outn_on - outp_off, outp_on - outn_off)*1e9
    echo "gap_ns = $&gap_ns"
  end
  if select_n_rise < 1e29 & select_p_rise < 1e29 & outn_full < 1e29 & outp_full < 1e29
    let make_ns = max(outn_full - select_n_rise, outp_full - select_p_rise)*1e9
    echo "make_ns = $&make_ns"
  end
end
.endc
.end
