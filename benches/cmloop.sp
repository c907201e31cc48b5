common-mode loop gain by Tian's method, with and without the pad on either output

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include benches/bridge.spice
.include benches/fixture.spice

* The top's wiring with the core opened at vbn: the error amplifier and the Miller
* capacitors drive vbn_loop, the load gates sit on vbn.
xinswitch vdda vddd 0 bridge_p bridge_n test_in inp inn sel_bridge sel_short sel_drive fg_inswitch
xbias vdda iref vbp fg_bias
xamp vdda 0 inp inn outp outn vbp vbn fg_amp
xcmfb vdda 0 outp outn vbp vbn_loop fg_cmfb
xoutmux vddd 0 outp outn test_out sel_outp sel_outn fg_outmux
cwire_core_vbn vbn 0 100f
cwire_core_vbp vbp 0 60f
cwire_core_outp outp 0 50f
cwire_core_outn outn 0 50f
cwire_inp inp 0 120f
cwire_inn inn 0 120f
cwire_outp outp 0 150f
cwire_outn outn 0 150f
cwire_test_out test_out 0 100f
cwire_iref iref 0 50f

vtian vbn vbn_loop dc 0 ac 1
itian 0 vbn_loop dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach case normal pad_outp pad_outn
  strcmp on_outp $case pad_outp
  strcmp on_outn $case pad_outn
  if $on_outp = 0
    alterparam select_outp=1
  end
  if $on_outn = 0
    alterparam select_outp=0
    alterparam select_outn=1
  end
  reset
  alter @vemf[acmag] = 0
  alter @vtian[acmag] = 1
  alter @itian[acmag] = 0
  ac dec 20 0.01 1g
  let tian_v = v(vbn_loop)
  set voltage_run = $curplot
  alter @vtian[acmag] = 0
  alter @itian[acmag] = 1
  ac dec 20 0.01 1g
  let tian_i = i(vtian)
  let tian_v = {$voltage_run}.tian_v
  wrdata cmloop_{$case}.txt tian_v tian_i
end
.endc
.end
