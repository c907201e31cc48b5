# first-gauge

first-gauge is a low-noise preamplifier for the 2 kOhm piezoresistive Wheatstone bridge of a two-axis MEMS compass, on SKY130. It is a single-stage, open-loop, fully differential PMOS pair (pfet_01v8_lvt) on long nfet_01v8 loads, with a continuous-time common-mode loop that holds the outputs at vdda x 5/18 (0.5 V at 1.8 V). The pair is sized so that its own thermal noise, and not a second stage, sets the noise, as in Low noise CMOS amplifier for a piezoresistive magnetic field sensor, Section III. Input switches and an output mux give production test access through one test-input pad and one test-output pad. An en input powers the core down to under 0.1 uA at tt. An offset servo mode (servo_en) cancels up to 50 mV of DC bridge offset ahead of the pair, so a real bridge's offset does not saturate the outputs.

The whole chain exists as transistors, and every block of it is drawn in Magic: the core (input pair, common-mode loop and bias), the input switches, the output mux and the offset servo. Every row of the whole chain is judged at every corner with all four extracted, and each block is signed off alone in its own configuration. The test controller fg_testctl is synthesisable SystemVerilog, routed by the stock OpenROAD flow, and runs inside the whole-circuit benches through ngspice's d_cosim with Icarus. A Python model of gain, offset and noise is fitted from block runs at each corner.

## Block diagram

```
             +------------- fg_inswitch (drawn) --------+      +---------------- fg_core (drawn) ----------+
bridge_p ----| S_bp ---+                                |      | fg_bias: 10 uA iref -> vbp (PMOS diode),   |
             |                                          |  en->| enable logic, iref switch, start-up timer  |
test_in  ----| S_dp ---+--> inp ------------------------|----->| fg_amp : M1/M2 lvt pair, M5 tail 360 uA    |--> outp --+-- 2 pF
             | S_sp, S_sn: inp, inn to vtref (short)    |      |          M3/M4 loads, Miller caps to vbn   |--> outn --+-- 2 pF
bridge_n ----| S_bn ---+--> inn ------------------------|----->| fg_cmfb: Rs//Cs sense, vcm_ref divider,    |           |
             | S_tn: vtref to inn (drive)               |      |          vcm_ref RC filter, bypassed at    |           |
             |                                          |      |          start-up; error amplifier -> vbn  |           |
             | vtref: midpoint of bridge_p and bridge_n |      +--------------------------------------------+           |
             +------------------------------------------+                                                               |
                  ^ sel_bridge sel_short sel_drive             outp --[TG]--+                                           |
test_clk  --+     |                                            outn --[TG]--+-- test_out pad (10 pF)  fg_outmux (drawn)  |
test_data --+-> fg_testctl (SystemVerilog, vddd) ------------------------> sel_outp sel_outn
test_load --+   rst_n

fg_servo (drawn; servo_en, normal mode only): senses outp and outn at its gates, integrates the
difference on 14.8 pF, and steers a push-pull current into inp and inn (PMOS pair sources
about 60 uA, NMOS sinks draw part of it back out of each input), so the net current into the
bridge is the tail less the two sinks.
```

## Results

Every figure below was made by `signoff run signoff/preamp.toml` on this tree, with fg_core, fg_inswitch, fg_outmux and fg_servo each simulated from its extraction; every locked row runs with servo_en low. The cmloop bench alone builds the core from its schematic subcells, with the extracted wire loads, to break the loop. The test path and the whole chain run with fg_testctl's RTL in the transient through d_cosim. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C). The two model rows come from the model, which is fitted at each corner from its own runs of the chain and compared with the same runs' transistors. The logic and flow rows run once, with no SPICE corner. signoff/preamp_core.toml, preamp_inswitch.toml and preamp_outmux.toml end SIGNOFF PASS; signoff/preamp.toml and preamp_servo.toml end SIGNOFF OPEN, on the servo rows in signoff/pending. doc/datasheet.rst gives the same rows in one generated table.

| row | limit | worst | where | tt |
|---|---|---|---|---|
| differential gain at 22.5 kHz | at least 34 dB | 35.97 dB | ss_hot | 39.28 dB |
| input-referred noise at 22.5 kHz | at most 7 nV/rtHz | 5.83 nV/rtHz | ff_hot | 5.20 nV/rtHz |
| offset, mean and 3 sigma of 40 samples | within 6 mV | -0.61 mV | tt | -0.61 mV |
| gain on every mismatch sample, 1.62 V, -40 C | at least 34 dB | 39.70 dB | ss_cold, 40 samples | |
| output common mode minus 0.5 V, every sample | within 100 mV | -66.3 mV | ss_cold, 40 samples | |
| common-mode loop phase margin (2 pF, pad on outp, pad on outn) | at least 55 deg | 78.4 deg | ff_cold | 81.5 deg |
| gain through the test pads against the normal path, through the controller | within 2 % | -0.08 % | ss_cold | -0.07 % |
| supply current, normal mode | at most 450 uA | 374.1 uA | tt | 374.1 uA |
| whole chain from power-up, 50 uT tone, controller in reset then idle | at least 34 dB | 35.97 dB | ss_hot | 39.28 dB |
| start-up to 10 mV of the final output common mode, timed from 90% of a 10 us supply ramp (a faster ramp takes longer) | at most 100 us | 18.7 us | ss_cold | 13.7 us |
| model input noise at 22.5 kHz against the transistors | within 10 % | 0.0014 % | tt | 0.0014 % |
| fg_testctl bench mismatches against its reference model (2161 commands) | 0 | 0 | one run | |
| fg_testctl outputs X or Z after reset | 0 | 0 | one run | |
| fg_testctl route violations | 0 | 0 | one run | |
| fg_testctl setup and hold slack, 5% derate | at least 0 ns | setup 64.9 ns (slow), hold 0.37 ns (fast) | one run of each Liberty corner | |
| PSRR at 22.5 kHz, worst of 40 samples (stretch) | at least 70 dB | 93.1 dB | tt | 93.1 dB |
| model NEMI over 19.5 to 25.5 kHz, bridge and amplifier (stretch) | at most 1 uT | 0.707 uT | tt | 0.707 uT |

Four rows are the project's own, beyond the specification, in signoff/preamp.toml beside the locked include; they gate like the others:

| row | limit | worst | where | tt |
|---|---|---|---|---|
| vdda current with en low, settled (standby) | at most 1000 nA | 151.3 nA | ff_hot | 1.55 nA |
| en rising to the output common mode within 10 mV of final (wakeup) | at most 100 us | 22.3 us | ss_cold | 18.4 us |
| through an en pulse of 1 us low, the lowest output above vss and vdda above the highest (en_pulse) | at least -100 mV | -5.5 mV | ff_cold | -4.5 mV |
| PSRR at 22.5 kHz with the vcm_ref filter, worst of 40 samples (psrr_filtered) | at least 85 dB | 93.1 dB | tt | 93.1 dB |

The goals were 0.1 uA of standby at tt (met: 1.55 nA; at ff_hot it reads 151 nA, up from 77 nA before fg_servo joined), 20 us of wake-up (missed at ss_cold, 22.3 us) and 90 dB of PSRR (met, 93.1 dB). Before the output clamps, an en pulse of 1 us drove the outputs to -0.34 V at tt; the highest output now stays at least 12 mV under vdda.

The offset servo's rows are the project's own too, in the same configuration, measured with servo_en high (benches servo_range, servo_noise and servo_settle), fg_servo extracted:

| row | limit | worst | where | tt |
|---|---|---|---|---|
| gain at 22.5 kHz with -50 mV and with +50 mV of bridge offset (servo_gain) | at least 34 dB | 35.91 dB | ss_hot | 39.29 dB |
| change of that gain from zero offset (servo_gain_change) | at most 1 dB | 0.16 dB | ff_hot | 0.03 dB |
| high-pass corner of the servo loop at 0, -50 and +50 mV (servo_corner) | at most 500 Hz | 399 Hz | ff_cold | 218 Hz |
| input noise at 22.5 kHz, servo on, zero offset (servo_noise) | at most 7 nV/rtHz | 6.92 nV/rtHz | ff_hot | 6.25 nV/rtHz |
| input noise at 22.5 kHz, servo on, 50 mV of offset (servo_noise_offset, pending) | at most 7 nV/rtHz | 24.2 nV/rtHz | ff_cold | 15.2 nV/rtHz |
| the servo's added noise at zero offset (servo_share, stretch) | at most 1.5 nV/rtHz | 3.73 nV/rtHz | ff_hot | 3.46 nV/rtHz |
| settling of outp - outn to 1 mV with +-50 mV of offset, from power-up and after 1 ms of short mode (servo_settle, pending) | at most 5 ms | 5.56 ms | ss_hot | 3.91 to 4.51 ms |
| vdda current with -50 mV and with +50 mV of offset (servo_supply) | at most 450 uA | 442.1 uA | tt | 442.1 uA |

Two rows are missed and stand in `signoff/pending`, each after three recorded attempts (doc/design_notes.rst, Offset servo): the noise with 50 mV of offset, where the unbalanced steer hands the noise of its tail, which mirrors the core's bias, to one input, and the settling at ss_cold and ss_hot, where the loop's corner with 50 mV of offset falls to 74 to 134 Hz. With the servo off, the chain's gain falls 1 dB at 1.87 mV of bridge offset at tt (benches/input_range.sp, both signs; `make model` prints it); with the servo on, at 55 mV.

The binding gain and noise rows, with every leaf from its schematic beside its extraction, were made by `make layout ext-sim CORNER=<corner>`:

| corner | gain, schematic | gain, extracted | noise, schematic | noise, extracted |
|---|---|---|---|---|
| tt | 39.29 dB | 39.28 dB | 5.27 nV/rtHz | 5.20 nV/rtHz |
| ss_cold | 39.86 dB | 39.89 dB | 4.54 nV/rtHz | 4.48 nV/rtHz |
| ss_hot | 36.21 dB | 35.97 dB | 5.79 nV/rtHz | 5.73 nV/rtHz |
| ff_cold | 40.13 dB | 40.22 dB | 4.58 nV/rtHz | 4.51 nV/rtHz |
| ff_hot | 37.25 dB | 37.23 dB | 5.90 nV/rtHz | 5.83 nV/rtHz |

## Drawn blocks

Each block is drawn by a short Magic script in layout/ from the kit's device generators, joined with straight metal2 bands and metal3 risers; layout/draw.tcl holds the drawing procedures that the four scripts share. Each is signed off alone by its own configuration: DRC clean in KLayout and Magic, LVS matched, and one row on the block alone (`signoff run signoff/preamp_<block>.toml`).

| block | size | configuration and row | result |
|---|---|---|---|
| fg_core | 209.5 x 230.4 um, 48,247 um2 | preamp_core: core_gain, at least 34 dB (1 kOhm source on each input, 2 pF on each output); the project's own core_area, at most 54,627 um2 (goal 50,000) | 35.97 dB at ss_hot, 39.28 dB at tt; SIGNOFF PASS |
| fg_inswitch | 45.2 x 56.9 um, 2,575 um2 | preamp_inswitch: inswitch_noise, the switches' added input noise, at most 7 nV/rtHz, and the project's own switch_noise on the same figure, at most 2.0 (goal 1.5) | 1.40 nV/rtHz at ss_hot, 0.45 at ff_cold; SIGNOFF PASS |
| fg_outmux | 30.9 x 21.4 um, 662 um2 | preamp_outmux: outmux_transfer, each channel from 34 kOhm into the 10 pF pad against the pad alone, within 2 % | -0.008 % at ss_hot; SIGNOFF PASS |
| fg_servo | 141.5 x 276.4 um, 39,103 um2 | preamp_servo: the project's own servo_injected_noise, the servo's noise at zero offset referred to the input, at most 1.5 nV/rtHz | 3.22 to 3.73 nV/rtHz (ff_hot); SIGNOFF OPEN on that row, which stands in signoff/pending |

The servo's row is its noise rather than its correction range, because the range (55 mV at tt against 50) has margin and the noise has none.

From the top edge, the core holds the tail band (M5 with its bias diode in the middle, the enable logic, iref switches and start-up timer on its left, CF on its right, CT and RF under it), the pair in two rows of four 560/2 um units (four a side, B A A B over A B B A), the loads in two rows of four 56/20 um units (four a side in the same pattern, a dummy at each row end), a band of MIMs (CR1, CSN, CCN and their mirror images turned sideways) with the output clamps MCN and MCP mirrored under it, and the loop band (the error amplifier with M6 and M7 as A B B A in one n-well, the power-down switches, the 320 Ohm/sq and 2 kOhm/sq resistor arrays and a channel of metal2 bands). Nets cross the rows on metal3 risers; inp and inn are fed from the centre line. A p-tap ring on vss closes the core. The output bands are mirrored about the centre line: the extracted outp and outn carry 1065.0 and 1069.4 fF, and couple 192.9 and 192.4 fF to vbn, the Miller capacitors' common plate; a test holds each pair within 1 %.

![fg_core layout](doc/fg_core_layout.png)

fg_inswitch holds the two bridge switches as one interdigitated row of twelve fingers (A B B A A B B A A B B A) with inp and inn leaving side by side on the east edge, the short and drive switches and the two vtref resistors mirrored about the centre line, and the break-before-make drivers on vddd below. fg_outmux mirrors its two channels about test_out, which runs down the centre line. fg_servo stacks the sinks, the steer (its pair A B B A over B A A B with a dummy finger at each row end), a row of resistor arrays (RSP and RSN, RFA and RFB mirrored), the integrator's rows with the 10:1 mirrors' diodes in rows of their own, and the eight integrator capacitors in mirrored pairs.

| fg_inswitch | fg_outmux | fg_servo |
|---|---|---|
| ![fg_inswitch layout](doc/fg_inswitch_layout.png) | ![fg_outmux layout](doc/fg_outmux_layout.png) | ![fg_servo layout](doc/fg_servo_layout.png) |

Two layout rules are checked by the project's own scripts on every drawn GDS, because neither drc deck of signoff runs them; `make test` fails on any marker, and `signoff/pending` names each as the check that stands in ('tool:' rows). tools/capm10.py counts the kit's MIM rule capm.10, every edge where a MIM straddles nwell, diff, tap, poly, li1 or met1 and every overlap with them: 0 on fg_core and fg_servo, and fg_inswitch and fg_outmux hold no MIM. tools/antenna.py checks the kit's antenna ratios as its Magic technology file writes them (partial model, sidewall for poly and metals, surface for contacts), with the diode relief of the kit's technology LEF: 0 violations on the four cells, the worst metal2 ratio 360 of 400 (fg_servo). Each has known-answer tests (a MIM over a whole diffusion; a long metal2 stub on a small gate, half the stub, and the stub with a diode).

`make devices` prints each device group's share of the noise from a bench that builds the core from its schematic subcells. At ss_hot the pair gives 3.64 nV/rtHz thermal and 1.83 flicker, the loads 3.28 thermal and 2.08 flicker, and the two bridge switches 1.38. The tail keeps 203 mV above Vdsat at ss_cold.

## Model

fg/model.py reads like its equations. The gain is gm1 (rds1 // rds3 // Rs), with the pad's pole on the test path. The input noise is the root sum of the squares of the pair's, the loads', the bridge switches' and the rest's thermal and flicker terms. The offset follows Pelgrom's law for the pair and loads. No device parameter is typed in. At each corner the model bench runs the chain once, finds the devices by model name and terminal nets (so the extracted core's renumbered fingers are found too), and takes gm, gds, Ron and Rs from the operating point. Each group's channel noise factor and flicker law come from a .noise sweep that has no point at 22.5 kHz. The model then predicts the noise at 22.5 kHz, and the same run's .noise at 22.5 kHz is the transistors' figure. doc/design_notes.rst has the fitted values and the switch fault as the model sees it.

`make model` runs the model at tt with every leaf extracted and prints the following. NEMI takes the bench bridge's own noise (four 2 kOhm arms, 5.76 nV/rtHz) and the amplifier's over 19.5 to 25.5 kHz at 0.85 Vrms/T. The yield reads the samples of `make mc VDD=1.62` (ss_cold, 1.62 V, seeds 1 to 40), which it reruns when the netlists change.

| figure | model | transistors |
|---|---|---|
| input noise at 22.5 kHz | 5.201 nV/rtHz | 5.201 nV/rtHz |
| gain at 22.5 kHz | 39.28 dB | 39.28 dB |
| NEMI over 19.5 to 25.5 kHz | 0.707 uT | |
| input offset, 3 sigma (Pelgrom fit of 100 copies of each unit) | 0.645 mV | 0.60 mV (offset row, 40 samples) |
| low-supply samples with gain of at least 34 dB and vcm error within 100 mV | | 40 of 40 |
| low-supply failing fraction, normal fit of the 40 samples | 3.7e-10 | |

The model also carries the offset servo: its high-pass term jf / (fc + jf) in the gain, with fc = A0 x 2 kOhm x Gf x (Gm / C) / 2 pi from the chain's gain, the steer's transconductance and the integrator's Gm / C, each measured in a small ac run; its injected current noise times the source resistance in the noise; and the input range, from the loads' headroom over the gain with the servo off and from the tail steered to one side with it on. `make model` prints each beside the transistors' figure (tt, every leaf extracted):

| figure | model | transistors |
|---|---|---|
| servo high-pass corner, zero offset | 190.0 Hz | 217.7 Hz (servo_range) |
| servo's added noise at 22.5 kHz, zero offset | 3.38 nV/rtHz | 3.46 nV/rtHz (servo_noise) |
| input range, servo off | 4.02 mV (an upper bound: the gain loses 1 dB before the loads leave saturation) | 1.87 mV (input_range) |
| input range, servo on | 63.3 mV | 55 mV (input_range, 5 mV steps) |

The normal fit puts the gain at 39.85 dB with a sigma of 0.077 dB, and the common-mode error at -49.3 mV with a sigma of 8.2 mV, 6.2 sigma inside its limit, so the common mode sets the low-supply yield. The two figures are taken as independent.

## Tools and set-up

The project needs ngspice 45, xschem, Magic, Netgen and KLayout, the SKY130 kit under `PDK_ROOT`, Icarus Verilog 13 in /usr/local/bin (ngspice's d_cosim reads only its compiled files, so the older Icarus of the distribution must not be used), OpenROAD, Yosys and the OpenROAD flow scripts under `FLOW_HOME` with their sky130hd platform, Python 3.11 with numpy, pytest and matplotlib (`make test` installs them from requirements.txt where they are missing), and the sign-off command `signoff`, which is installed on the machine and is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that fails stands in `signoff/pending`.

On a fresh clone, `make test` builds everything from source (netlists, the four drawn blocks and their extractions) and runs the tests, and `make signoff` signs off every configuration.

| command | what it does |
|---|---|
| `make sim` | gain, noise and output common mode with the bridge model, and the tail's headroom and the gm of the pair and loads. `CORNER` takes a named corner (tt, ss_cold, ...) or a process (tt, ss, ff, with res and cap as the locked corners of that process have them); `VDD`, `TEMP`, `RES` and `CAP` override, for example `make sim CORNER=ss VDD=1.62 TEMP=-40` |
| `make mc` | the fixed-seed mismatch run at ss_cold and 1.62 V (`VDD` overrides), printing every sample and the count that pass |
| `make layout` | Magic draws each block from its script in layout/ into build/layout/ |
| `make layout ext-sim` | draws the blocks, extracts them and reruns gain and noise of the whole chain with every leaf extracted, beside the schematics (`CORNER`, `VDD` and `TEMP` as for `make sim`) |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges |
| `make devices` | device figures and noise shares at the five corners |
| `make testmode` | production test through fg_testctl in one transient with every leaf extracted: shorts the inputs and prints the output offset read at test_out, nulls test_in in drive mode, drives a tone from test_in and reads each mux channel at test_out against the normal path (`CORNER`, `VDD` and `TEMP` as for `make sim`) |
| `make logic` | the self-checking bench and the reset test of fg_testctl in Icarus, printing failures and reset_unknowns |
| `make flow` | the stock OpenROAD flow of fg_testctl on sky130hd into build/flow, printing route violations and the worst setup and hold slack at the slow and fast Liberty corners with a 5% derate |
| `make model` | the model at tt: NEMI, noise and gain against the transistors, offset, the low-supply yield from the mismatch samples, and the offset servo's corner, noise share and the input range with the servo off and on, each beside the transistors' figure |
| `make layout-png` | renders doc/<block>_layout.png of each block from its GDS (KLayout, through `PYTHON_EXE`); the PNGs are committed with this generator |
| `make datasheet` | writes every row's worst figure to doc/datasheet_figures.rst from the last `make signoff` run (it fails if there is none) and draws the datasheet plots in doc/; both are committed with their generator |
| `make test` | netlists every cell, draws and extracts the four blocks, and runs the tests, the capm.10 and antenna checks of every drawn GDS among them |
| `make signoff` | `signoff run` on signoff/preamp.toml and on the configuration of each drawn block |

## Ports of the top (netlist/first_gauge.spice)

| port | kind | level, load |
|---|---|---|
| vdda, vddd, vss | supplies | 1.62 to 1.98 V, vss 0 V |
| bridge_p, bridge_n | analog in | bridge outputs, 0.6 V common mode, 1 kOhm source each |
| outp, outn | analog out | 0.5 V common mode at 1.8 V, 2 pF next stage each |
| iref | bias | 10 uA drawn out of the pin |
| en | logic in | high (vddd level) for operation, low for power-down |
| servo_en | logic in | high (vddd level) for the offset servo in normal mode; low in every locked row; held low by a keeper while vddd ramps |
| test_in | analog in | test-input pad, 50 Ohm tester source |
| test_out | analog out | test-output pad, 10 pF |
| sel_bridge, sel_short, sel_drive | logic in | input mode, one-hot, vddd levels, from fg_testctl |
| sel_outp, sel_outn | logic in | mux channel, both low is off, from fg_testctl |

fg_testctl has the pins test_clk (up to 10 MHz), test_data, test_load and rst_n, all on vddd. doc/datasheet.rst gives its command table.

## Offset servo

fg_servo (xschem/fg_servo.sch, drawn by layout/fg_servo.tcl) cancels a DC bridge offset ahead of the pair, as the section Offset servo of the plan lays out. Its integrator senses outp and outn at two PMOS gates, with no DC load on the outputs: a pair degenerated by 6 MOhm whose output is attenuated 100 times gives about 1.4 nS into 14.8 pF, and a second, boost pair adds current only beyond about 0.1 V of outp - outn, so the integrator slews at up to 20 V/ms out of saturation and is linear near balance. The integrating capacitor runs from vi to the mid reference vm, so vm's noise moves both gates of the steer alike. The steer is a PMOS pair on vi and vm with one 60 uA tail (800/4 um on vbp, which fg_core now brings out) and two arm resistors; it sources into inp and inn, and two NMOS sinks draw part of it back out of each input, so the net current into the bridge is the tail less the two sinks. In normal mode the difference of the steer's two currents flows through the bridge's 1 kOhm a side: +-25 uA cancel +-50 mV.

The servo acts in normal mode only: with servo_en, en or sel_bridge low, its tail, sinks and integrator are off, series switches part the steer pair from inp and inn, the pair's drains and the integrator pairs' sources are held at vss, and vi is reset to vm. Every locked row is measured with servo_en low, driven through 1 kOhm like the other logic inputs; a keeper holds it low while vddd ramps. The bench fixture's bridge_offset sets a DC offset on the bridge's one EMF source, so all four arms share it.

A planted fault swaps the integrator's inputs in the schematic and the layout script alike (tests/cases/fault_servo_polarity.patch), which turns the loop positive; the servo_gain row catches it.

![gain against bridge offset](doc/datasheet_servo.png)

## Power-down

en is driven from vddd, which may sit 0.36 V under vdda, so it drives NMOS gates and one inverter on vdda only. With en low, a transmission gate opens the iref pin, the tail's gate vbp is pulled to vdda, vbn and the sense node are pulled to vss and the vcm_ref divider is cut from vdda: the tail, the error amplifier, the loads and the divider draw nothing, and two small NMOS (MCN and MCP) hold outp and outn at vss. vbn is let down over about 2 us (MVN, 0.42/4 um), so that the Miller capacitors put no step on the outputs when en falls: through an en pulse of 1 us the outputs stay within 5.5 mV of vss at the bottom (en_pulse row). The benches drive en through 1 kOhm and gate the fixture's 10 uA reference with it, as the chip's reference is off in power-down. That reference cannot pull the iref pin below vss (its current falls to zero as the pin nears vss), and it makes no noise, since the reference's noise is the chip's to set. The start-up timer is restarted by en only: after a vdda dip to 0.8 V for 20 us with en held high, the common mode is back in 124 us at tt and 139 us at ss_cold, so the chip's sequencer must pulse en after a brown-out (signoff/pending, vdda_dip). Every locked row is measured with en high.

vcm_ref is low-passed (9.6 MOhm of 2 kOhm/sq poly and 4.3 pF of MIM, a 3.9 kHz pole at tt and 5.2 kHz at ff_cold) so that supply ripple at 22.5 kHz stays off the reference; at DC the common mode still follows vdda. A start-up timer in fg_bias (0.98 pF charged from vbp) shorts the filter's resistor for 14 to 29 us (wakeup bench with the schematic core at tt, ss_cold and ff_hot) after en rises or the supplies come up with en high, so start-up and wake-up do not wait for the filter. The standby, wakeup and psrr_filtered rows above give the figures.

## Files

| folder | contents |
|---|---|
| xschem | leaf cells and fg_core, one block a file |
| netlist | the hand-written top |
| rtl | fg_testctl, and its self-checking bench and reset test in tb/ |
| flow | the OpenROAD flow's configuration, constraints and slack script for fg_testctl |
| layout | the Magic script of each drawn block, and the drawing procedures they share |
| benches | one ngspice deck for each bench, the bridge model, the shared fixture, the static selects, the controller through d_cosim, the tester, and the top opened at vbn; blocks/ holds block benches |
| fg | measurement code used by the benches (sine fit, zero crossing, Tian loop gain), the runner of plain decks, the model with its block runs, and the datasheet's table |
| tools | plain ngspice runs at a corner, the mismatch run, the sweeps, the extracted wire loads, the layout pictures, the count of capm.10 markers and the antenna check |
| signoff | the configurations of the chain and of each drawn block, the locked limits and the pending list |
| tests | tests of the measurement code, the tools and the make targets; cases/ holds their inputs and the planted faults |
| doc | design review table, design notes, the layout pictures, and the datasheet's generated table and plots |

## Status

Every row of the specification is built and met with every block drawn and extracted, and so are the project's own rows for power-down, en transitions and the filtered PSRR, and six of the offset servo's eight. `signoff/pending` holds six items. Two are 'tool:' rows, `capm.10` and `antenna`: signoff's drc decks lack the kit's MIM rule and every antenna rule, and tools/capm10.py and tools/antenna.py, run by `make test` on every drawn GDS, stand in. Three rows are missed after three recorded attempts each, with their best figures: the servo's noise with 50 mV of offset and its settling (signoff/preamp.toml), and the drawn servo's own noise row (signoff/preamp_servo.toml). The last, `vdda_dip`, is the start-up timer that a vdda dip with en held high does not restart. CI prints the list on every run; preamp.toml and preamp_servo.toml end SIGNOFF OPEN on those rows, and the other three configurations SIGNOFF PASS. The macro that places the four blocks, with its LEF, is the next step.

Six faults are planted, seven entries in the configurations, each a patch that the faults check applies to a copy. A drawn block is simulated from its extraction, so a circuit fault patches its schematic and its layout script with the same slip and rebuilds both.

| fault | configuration | caught by |
|---|---|---|
| bridge switches drawn at W = 6 um (switch_width; the model's switch term follows it, see doc/design_notes.rst) | preamp_inswitch | switch_noise row |
| fg_inswitch's bridge switch drains swapped in its layout script (bridge_drains) | preamp_inswitch | lvs |
| the mux's transmission gates driven with the wrong polarity (mux_polarity) | preamp_outmux and preamp | outmux_transfer and gain rows |
| the pair's drains strapped to the wrong outputs in fg_core's layout script | preamp_core | lvs |
| fg_testctl's bit counter stopping at 8, so a command of 9 bits applies (logic_count) | preamp | logic bench |
| the offset servo's integrator inputs swapped (servo_polarity) | preamp | servo_gain row |
