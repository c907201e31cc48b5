* Test controller: fg_testctl's RTL in Icarus through d_cosim, pins on vddd
* The deck gives the model fg_testctl_rtl (d_cosim, the compiled RTL) and vddd.

.subckt fg_testctl_cosim vddd vss test_clk test_data test_load rst_n
+ sel_bridge sel_short sel_drive sel_outp sel_outn

* input pins
* One threshold and no band: a 0-X-1 edge would clock the flops twice.
aclk_pins [test_clk test_data test_load] [clk_d data_d load_d] pin_in
* rst_n is read against vddd, so it is unknown until the supply is up and a
* power-on reset held low from time 0 still reaches the flops as a falling edge.
brst_sense rst_sense vss v = v(rst_n) - 0.5*v(vddd)
arst_pin [rst_sense] [rst_d] rst_in
.model pin_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model rst_in adc_bridge(in_low=-0.1 in_high=0.1)

* logic
artl [clk_d data_d load_d rst_d] [bridge_d short_d drive_d outp_d outn_d] fg_testctl_rtl

* output flops' drive, two inverters of the cell library's sizes on vddd
adac [bridge_d short_d drive_d outp_d outn_d] [bridge_q short_q drive_q outp_q outn_q] pin_out
.model pin_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=0.2n t_fall=0.2n)
xout_bridge bridge_q sel_bridge vddd vss fg_testctl_output
xout_short short_q sel_short vddd vss fg_testctl_output
xout_drive drive_q sel_drive vddd vss fg_testctl_output
xout_outp outp_q sel_outp vddd vss fg_testctl_output
xout_outn outn_q sel_outn vddd vss fg_testctl_output
.ends fg_testctl_cosim

.subckt fg_testctl_output in out vddd vss
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xmp1 mid in vddd vddd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.64 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
xmp2 out mid vddd vddd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends fg_testctl_output
