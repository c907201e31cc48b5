Design notes
============

Failures met while building the first circuit, each with its cause and fix.

Load length outside the model
-----------------------------
The plan's 240/24 um loads do not simulate: nfet_01v8 has no model bin past L = 20.2 um ("could not find a valid modelname"). The loads are 200/20 um, the longest channel the kit models.

Loads set half the noise
------------------------
The first core (4000/2 um pair, 160 uA tail, 200/20 um loads) read 6.7 nV/rtHz at tt and 7.4 at ss_hot without the switches. The loads' channel noise came out at 3.2 nV/rtHz, more than the pair's 2.7. In weak inversion both terms fall as one over the square root of the tail current, so we raised the tail to 280 uA and the pair to 5000/3 um a side. The whole chain now reads 5.2 nV/rtHz at tt and 5.8 at ff_hot, at 295 uA of supply current.

Tian probe on the wrong side of the Miller capacitors
------------------------------------------------------
With the Miller capacitors inside fg_cmfb, the loop broken at vbn still closed through the error amplifier, a Miller capacitor, an output and the sense resistors. The return ratio then rose in phase with frequency and read 422 deg of margin. The capacitors now sit in fg_amp, between the outputs and the load gates, so every path of the common-mode loop crosses the break.

Signal source left on during the loop-gain runs
-----------------------------------------------
The bridge EMF source keeps an AC magnitude of 1 for the gain benches. In the cmloop bench it was still on, so a differential signal rode on both Tian runs, and with the pad on one output the two load cases differed (64 and 107 deg for what is the same loop mirrored). The bench sets the EMF source's AC magnitude to zero after each reset, because reset restores it.

Drive mode read the wrong gain at the supply extremes
-----------------------------------------------------
With vtref = vdda / 3, the test path read +15.9 % at ff_hot with a 1 mV tone, and +2.2 % with 0.2 mV. Two causes added up. The pair's output resistance depends on its Vsd, which follows the input common mode, and drive mode moved that by +60 mV at 1.98 V and -60 mV at 1.62 V. The 1 mV tone also swung the outputs by about 45 mV, into the loads' triode edge at ss_hot. vtref is now the midpoint of the bridge outputs, and the tester's tone is 0.2 mV. All ten readings are within 0.5 %.

A missed null gave figures
--------------------------
When the DC ramp of the testpath bench missed the null, its measure failed but the tone run still went on with the old level, and the post step printed errors near -96 %. The bench now clears the null time before the measure and stops the channel when it finds none, so the data file is missing and the run fails. The ramp is centred on the bridge common mode (half the 1.2 V excitation), where a tester would put it.

ngspice control traps
---------------------
``if $var eq 'text'`` never matches in ngspice 45, so the benches compare strings with ``strcmp``. ``wrdata`` does not expand ``$var`` in a file name, but it does expand ``{$var}``.

Core resized before drawing
---------------------------
The first core spent 30,000 um2 of gate on the pair, yet at ss_hot the pair's flicker was only 1.0 of 5.7 nV/rtHz. Its thermal noise and the loads' thermal noise were each about 3.5 nV/rtHz, and both fall with more tail current, of which 155 uA was unused. We swept the schematic core with the pair, load and tail sizes as parameters (ngspice .noise and .ac at ss_hot and ff_hot, run once outside the project's scripts) and kept the worst corner of each case:

.. list-table::
   :header-rows: 1

   * - tail
     - pair, a side
     - loads
     - pair and load gate, um2
     - worst noise, nV/rtHz
     - worst gain, dB
   * - 280 uA
     - 5000/3
     - 200/20
     - 38,000
     - 5.81
     - 38.6
   * - 360 uA
     - 3750/2
     - 240/20
     - 24,600
     - 5.30
     - 36.7
   * - 360 uA
     - 3000/2
     - 280/20
     - 23,200
     - 5.62
     - 37.3
   * - 360 uA
     - 2800/2 (chosen)
     - 240/20
     - 20,800
     - 5.67
     - 37.0
   * - 360 uA
     - 2500/2
     - 240/20
     - 19,600
     - 5.72
     - 36.8
   * - 360 uA
     - 3000/1.5
     - 280/20
     - 20,200
     - 5.47
     - 34.6
   * - 360 uA
     - 5000/2
     - 100/20
     - 24,000
     - 4.65
     - 31.0

Narrow loads lower the loads' thermal noise, because their gm falls as their Vdsat rises, but at 1.62 V the outputs sit at 0.45 V and the loads then leave saturation: 100/20 um gave 31 dB, and the outputs' common mode rose to 0.66 V at ff_hot. A shorter pair loses gain through rds1 (34.6 dB at L = 1.5 um). We took 4 x 700/2 um a side, 240/20 um loads and 360 uA (36 bias units in M5, 720/1 um). 2500/2 um would have met 5.80 nV/rtHz with 1,200 um2 less, but with 1.4% of margin, too little for the extraction and the mismatch. The gate area of the pair and loads fell from 38,000 to 20,800 um2. Measured afterwards by ``signoff run signoff/preamp.toml`` on the extracted core: 5.59 nV/rtHz worst (ff_hot), 36.85 dB worst (ss_hot), 374 uA at tt.

Crossing runs
-------------
Each block's shortest bench ran once on the schematic at the crossings of the supply, temperature and passive ranges, with ``make crossings`` (the command of each row below reruns ``make sim`` at that point; the other benches take the same point). The cmloop bench took the extracted core's wire loads. Every block works at every crossing, and no row is missed, so no case was added to the configuration.

.. list-table::
   :header-rows: 1

   * - point
     - gain, dB
     - vcm error, mV
     - noise, nV/rtHz
     - CM phase margin, deg
     - test path, %
     - bridge switch, Ohm
     - mux, Ohm
   * - ``make sim CORNER=ss VDD=1.98 TEMP=-40``
     - 40.10
     - 52.1
     - 4.28
     - 80.6
     - -0.02
     - 16
     - 466
   * - ``make sim CORNER=ss VDD=1.98 TEMP=85``
     - 39.10
     - 54.5
     - 5.53
     - 81.0
     - -0.05
     - 23
     - 698
   * - ``make sim CORNER=ff VDD=1.62 TEMP=-40``
     - 39.63
     - -46.8
     - 4.45
     - 79.0
     - -0.05
     - 25
     - 539
   * - ``make sim CORNER=ff VDD=1.62 TEMP=85``
     - 36.96
     - -19.0
     - 5.74
     - 81.6
     - -0.06
     - 41
     - 749
   * - ``make sim CORNER=tt VDD=1.62 TEMP=27``
     - 38.63
     - -44.7
     - 5.13
     - 81.8
     - -0.09
     - 44
     - 798
   * - ``make sim CORNER=tt VDD=1.98 TEMP=27``
     - 39.51
     - 53.4
     - 5.07
     - 78.8
     - -0.03
     - 17
     - 503
   * - ``make sim CORNER=ff VDD=1.98 TEMP=-40 RES=high CAP=high``
     - 40.10
     - 52.7
     - 4.40
     - 81.2
     - -0.03
     - 9
     - 333
   * - ``make sim CORNER=ff VDD=1.98 TEMP=85 RES=high CAP=high``
     - 37.27
     - 62.4
     - 5.67
     - 81.3
     - 0.03
     - 19
     - 504
   * - ``make sim CORNER=ss VDD=1.62 TEMP=-40 RES=low CAP=low``
     - 39.55
     - -48.0
     - 4.39
     - 78.1
     - -0.04
     - 57
     - 825
   * - ``make sim CORNER=ss VDD=1.62 TEMP=85 RES=low CAP=low``
     - 36.81
     - -42.1
     - 5.61
     - 82.5
     - -0.09
     - 57
     - 1088

The worst gain is at slow devices with low passives and 85 C, 2.8 dB above the limit, and the worst noise at fast devices, 1.62 V and 85 C. The test path reads within 0.1% everywhere.

Probes that an extracted core cannot answer
-------------------------------------------
Once the core is simulated from its extraction, its devices are renumbered and its inner nets are renamed, so the gm and noise-share probes of the noise bench and the tail probe of the ac bench would stop ngspice. Those decks now print only figures taken from ports and top-level nets. The device figures (M5's headroom, gm1, gm3 and the noise shares) moved to benches/devices.sp, which builds the core from its schematic subcells as the cmloop bench does, and ``make devices`` runs it at the five corners (M5 keeps at least 214 mV above Vdsat, at ss_cold).

Wire loads of the benches that open the core
--------------------------------------------
The cmloop and devices benches build the core from its subcells, so they cannot use the extracted netlist itself. They take the subcells from the LVS netlist, which has no wire-load estimates, and add the wire loads on vbn, vbp, outp and outn from the extraction: ``make`` runs ``signoff extract`` on the drawn core and tools/wireloads.py sums every extracted capacitor that touches each of those nets into build/netlist/fg_core_wires.spice. A coupling capacitor counts on both of its nets. The drawn core has about 0.9 pF on vbn, 0.28 pF on vbp and 1.24 pF on each output, against the 100, 60 and 130 fF that were estimated, mostly the long output bands over the pair. Against the estimates, the phase margin fell by 1.2 degrees at most at the crossings. The xschem cells keep their own wire-load estimates, marked lvs_ignore, for the schematic runs of ``make sim`` and ``make ext-sim``. The sign-off runs of the whole chain and of the core take the extracted netlist instead.

Offset bench too slow on the extracted core
-------------------------------------------
The extracted core carries each finger as a device, about 480 in all, and the offset bench's 401-point DC sweep took 100 s a sample, and the whole sign-off run took 6 minutes on 8 cores. The sweep now takes 0.5 mV steps over +-10 mV, and the run takes 1.4 minutes. On two samples the null moved by 0.2% at most against 0.1 mV steps, and a null outside the range still fails the run.

A switch fault that the noise row did not catch
-----------------------------------------------
The first planted switch fault drew the bridge switches at L = 1.5 um for 0.15 um. Their on-resistance only rose four to seven times, because short-channel effects had been holding it up, and the noise reached 6.52 nV/rtHz at ss_hot, under the 7 nV/rtHz limit. The fault now draws them at W = 6 um for 60 um: about 820 Ohm at ss_hot and 7.47 nV/rtHz, which the noise row catches.

A proc named snap broke the generators
--------------------------------------
The layout script's first grid function was a Tcl proc called ``snap``, which replaced Magic's own command. The kit's generators call ``snap internal`` and ``snap`` to save and restore the grid, so every gencell printed "wrong # args" and drew nothing usable. It is now ``ongrid``; no proc in the script may reuse a Magic command's name.

Dummy gates left floating
-------------------------
The first extraction matched every device but had 31 nets against the schematic's 16: the dummy fingers' gates were open. The column that ties a dummy's gate to its outer source column stopped at the column's 0.23 um edge, while the generator's gate contact metal1 starts 0.165 um from the column centre, so 0.05 um of space was left between them. The tie now widens to 0.4 um at the gate bar's level.

Resistor dummy with one end open
--------------------------------
LVS counted one more resistor chain than the schematic. The left dummy segment's strap to vss was drawn from its outer side and stopped 0.025 um short of the segment's end metal, so the dummy hung from vss by one end and was not dropped as shorted. The strap now starts on the far side of the end metal; both dummies have both ends on vss and LVS drops them.

Via1 on the generators' columns
-------------------------------
Magic's full rules flagged 896 via1s with less than 0.03 um of metal1 past them (via.5a). The generators' source/drain columns are 0.23 um wide and a via1 is 0.26 um, so the column never covers the via's full edge, however long it runs. Every drop into a band is now painted 0.26 um wide over the column.

Two wells in one pair
---------------------
Each row of the pair is one generator cell with its own n-well, and with the gates facing the channel between the rows the two wells stopped 1.2 um apart (nwell.2a wants 1.27 um). Both wells are on tail, so the script fills the channel with n-well and the pair sits in one well.

Stale cells in the working folder
---------------------------------
While trying the generators, a .mag left in the folder by an earlier run was loaded in place of a new cell, and the generator reused an empty subcell from disk. The script saves no .mag and writes only build/layout/fg_core.gds, so ``make layout`` starts from nothing each time.

The controller in ngspice
-------------------------
Three things kept fg_testctl from working through d_cosim, each seen in a small deck with the RTL and a tester before the whole chain. Without a timescale, Icarus counted in seconds and every event of a 10 MHz command fell on time 0, so no command applied. The RTL now carries ```timescale 1ns / 1ps``. With an input band (in_low 0.3 vddd, in_high 0.7 vddd), each 2 ns clock edge passed through the unknown state, and Icarus saw 0 to X and X to 1 as two rising edges, so every bit shifted in twice. The clock, data and load pins now have one threshold at half of vddd. A power-on reset held low from time 0 never reset the flops, because the input started at 0 and Verilog saw no falling edge. rst_n is now read against vddd, so it is unknown until the supply is up and then falls to 0 as vddd rises, as a CMOS input does.

A null that came from the wrong side
------------------------------------
The one-transient testpath bench first latched the null when outp - outn was positive, but the pair's gain is positive from test_in, so with the ramp starting below the null the comparator fired at once and the level was held 15 mV off. After the sign was fixed, a ramp centred 100 mV away still latched at its first step, since the output was already positive there. The comparator now reads high until the ramp starts, so only a real crossing gives an edge, and the bench writes no data (and the run fails) when the tester is still tracking at the tone's start.

Model against the transistors
-----------------------------
The model in fg/model.py finds the chain's devices by model name and terminal nets (pfet_01v8_lvt with the gate on inp or inn, nfet_01v8 from an output to vss, nfet_01v8 from a bridge pin to an input, and the res_high_po network from outp to outn), so it reads the extracted core's 448 renumbered devices as easily as the schematic. One ngspice run per corner gives the operating point and a .noise sweep from 100 Hz to 200 kHz at ten points a decade, which has no point at 22.5 kHz. Each group's thermal part is flat over the sweep within 0.05%, and its flicker part is a straight line in log-log. We fit a channel noise factor for the pair and loads (against gm1 and gm3) and for the switches (against Ron), a flicker coefficient and exponent for each, and a floor and flicker law for the rest. The model then predicts the input noise at 22.5 kHz, and the transistors' figure is the same run's .noise at 22.5 kHz with the bridge noiseless. In ``signoff run signoff/preamp.toml --only spec`` the model reads 0.0016% to 0.0020% above the transistors at the five corners, because the thermal parts are white and the flicker parts follow one power law each, so the fit has almost nothing to leave out. The model's gain, gm1 (rds1 // rds3 // Rs) from the operating point, is within 0.02 dB of the transistors' at every corner.

Note that the kit gives the 240/20 um loads a channel noise factor near 2.0, not the 2/3 of a long channel in saturation, and the pair about 0.77. This is why the loads carry half of the thermal noise.

The offset comes from Pelgrom coefficients fitted on 100 diode-connected copies of a pair finger and of a load finger, each at its own drain current from the operating point (mismatch seed 1, tt). The pair's 10.1 mV um and the loads' 3.6 mV um give 0.58 mV of 3-sigma input offset, against 0.51 mV about the mean in the offset row's 40 samples at tt.

A switch fault that the model follows
-------------------------------------
The planted switch fault (bridge switches at W = 6 um) must move the model's figures. We ran ``signoff sim signoff/preamp.toml model --corner tt`` and ``--corner ss_hot`` on the tree before the core was redrawn for power-down and the reference filter, and again in a copy with tests/cases/fault_switch_width.patch applied and ``make build/netlist/fg_inswitch.spice`` rerun. The model's terms are printed in each run's command.log. The switches' term rises from 0.82 to 2.87 nV/rtHz at tt and from 1.38 to 5.12 at ss_hot, and the model still matches the transistors, so the model row passes and the noise row fails, as it should.

.. list-table::
   :header-rows: 1

   * - corner
     - switches
     - Ron, Ohm
     - switches' term, nV/rtHz
     - model, nV/rtHz
     - transistors, nV/rtHz
   * - tt
     - 60 um
     - 23.0
     - 0.82
     - 5.010
     - 5.010
   * - tt
     - 6 um
     - 282.6
     - 2.87
     - 5.718
     - 5.718
   * - ss_hot
     - 60 um
     - 54.3
     - 1.38
     - 5.544
     - 5.544
   * - ss_hot
     - 6 um
     - 752.4
     - 5.12
     - 7.418
     - 7.418

The model's own deck lost hsa mode
----------------------------------
The model bench runs ngspice itself, and its first deck wrote a .spiceinit with only ``set num_threads=1``. That file replaced the one that signoff and tools/sim.py provide, so ngspice ran without ``ngbehavior=hsa``. The design's figures moved by less than 0.1%, but with the switch fault the 1 um fingers picked an nfet_01v8 bin whose u0 came out negative at temperature, and the model check aborted the operating point. With hsa the same deck passes the model check. The model's .spiceinit now has the same lines as the other runs (hsa, ng_nomodcheck, one thread), and ngspice is pointed at it through SPICE_USERINIT_DIR.

Power-down, the reference filter and the redrawn core
-----------------------------------------------------
Failures met while adding the en input, the vcm_ref filter and its start-up bypass, and while redrawing fg_core.

*xschem stopped with exit code 10.* The first filter had a net label on every joint of its nine resistors, and two labels of different names landed on one point. xschem wrote no netlist. The resistors now join pin to pin, with labels only on the two ends.

*Wake-up read 23 us at tt, with the common mode ringing.* With the transient's largest step at 0.5 us, the trapezoidal integration rang on vcm by about 12 mV at an aliased 1 MHz, and the 10 mV window was crossed late. At 0.05 us the ringing is gone and the same circuit reads 15.1 us. benches/wakeup.sp runs with a 0.05 us step.

*The filter as first sized would not fit.* 4.5 MOhm of the 320 Ohm/sq poly is 180 segments of 25 um, and the 6.5 pF MIM is 57 um a side, which the kit's generator clamps to 30 um (and which the kit's capm.6 forbids). The filter is now 9.6 MOhm of the 2 kOhm/sq poly (52 segments of 25 um) and two 30 x 27 um MIMs, 3.3 pF: 31 us at tt, in about a third of the area. A third MIM of 30 x 16 um, on field left free above the error amplifier, was added when the worst PSRR sample of the extracted core read 85.9 dB; with 4.3 pF it reads 89.6 dB.

*Latch-up rules on the redrawn rows.* The first redraw put the loads in 30 um fingers and the pair in 35 um fingers, to narrow the rows. Magic's deck then found diffusion more than 15 um from the rows' tap rings (LU.2 on the loads, LU.3 on the pair). No finger is now wider than 28 um: the loads are 224/20 um (8 fingers of 28 um) and the pair 4 x 560/2 um a side (20 fingers of 28 um). The pair's gate area falls from 5600 to 4480 um2 a side; the worst noise moves from 5.59 to 5.82 nV/rtHz (ff_hot) and the lowest gain from 36.85 to 35.96 dB (ss_hot), both extracted.

*CR1 and CR2 floating.* After the MIM band moved up, the vss band under it stayed at a fixed height and no longer crossed the two capacitors' bottom-plate stubs; lvs reported two unmatched bottom plates and a short vcm_ref. The band now sits at a fixed depth below the MIM band's top edge.

*Start-up at 165 us at ss_cold.* With en high from power-up, the start-up timer ran during the 10 us supply ramp. Its bypass switch MBY is an NMOS that needs about 1.2 V of vdda at ss_cold to conduct, and CT (0.52 pF) had already passed the inverter's threshold by then, so the bypass was never on once vtap had settled; vcm_ref then charged through 9.6 MOhm. CT is now 0.98 pF and the ramp's inverter has its threshold raised (MI3P 0.84/0.5, MI3N 0.42/2). Start-up at ss_cold reads 15.9 us with the core extracted (tools/sim.py benches/chain.sp --corner ss_cold with the extraction swapped in).

Offset servo
------------
Failures met while building fg_servo, the servo_en pin and the servo benches. Figures are from ``tools/sim.py`` runs at the corner named, with fg_core extracted unless said otherwise, and from ``signoff run signoff/preamp.toml``.

*The idle servo loaded the inputs.* With servo_en low the first cell's tail switch was open, but the steer pair's sources floated, so the pair conducted from inp through both arms to inn: the bridge signal at inp read 0.456 of the EMF's half instead of 0.5, and the servo-off gain fell to 83.9 from 92. Series switches (MGFA, MGFB, gated by act) now part the pair from inp and inn when the servo is off, and the servo-off gain is the gain without the servo (92.0 at tt).

*The mid reference's noise went straight into the steer.* With the integrating capacitor from vi to vss, the noise of the mid reference vm (4 uA into 115 kOhm, with vbp's noise on it) sat on one gate of the steer pair only: 56 nV/rtHz at tt with the servo on. The capacitor now runs from vi to vm, so vi follows vm above the loop's corner and vm's noise moves both gates alike: 9.0 nV/rtHz, and 6.2 once the sinks and the integrator's output currents were cut (below).

*Sink flicker.* The first sinks (21/2 um at 25 uA) gave 2.66 nV/rtHz each at the input, nearly all flicker. They are 84/8 um now, 0.95 nV/rtHz each.

*Integrator noise.* The linear path's output devices, at a few tenths of a nA into 14.8 pF, still put 1.2 nV/rtHz on the input through their shot noise, since above the loop's corner vi's noise reaches the steer unfiltered. Two 0.42/20 um tail devices in series halve the path's current, and the boost path (below) is off near balance.

*Noise with 50 mV of offset.* With the steer unbalanced, the tail's current noise reaches one input more than the other, and the tail mirrors vbp, which carries the thermal noise of the core's 100 kOhm RF (41 nV/rtHz) and its bias diode MB's: in the noise runs' listing these two lead with 50 mV of offset. Three attempts, all at tt with the servo on and 50 mV of offset: one tail in the middle of two arms, 18.4 nV/rtHz; a tail on each side with a resistor between the sources, 17.7 nV/rtHz; the tail's gate taken from vbp through a pseudo-resistor (two back-to-back diode-connected PMOS) into 7.4 pF, where junction leakage beat the pseudo-resistor's femtoamps and held the gate within 0.1 V of vdda in the operating point, so the tail was off. With an ideal noiseless filter in its place, run only as a check on an earlier version of the cell, it read 8.3 nV/rtHz, the tail's own noise at 55 uA then leading. The cell keeps the single tail (800/4 um, for its flicker): 14.8 nV/rtHz at tt and 23.6 at ff_cold. A quieter steer needs a bias that neither mirrors vbp nor rides on a floating node, and more current than the 450 uA row leaves, so the row stays in signoff/pending with its best figure.

*Slow recovery from saturation.* A linear integrator of the planned 45 Hz slews vi at Gm times the saturated outp - outn (about 0.5 V), so recovery from power-up with 50 mV of offset took 7.4 ms at tt. A boost path now adds a second degenerated pair whose drains each feed a threshold sink; only the current above the threshold reaches vi, unattenuated, so beyond about 0.1 V of outp - outn vi slews at up to 20 V/ms and near balance the boost is off. The threshold first shared one degeneration resistor between two sinks and the sink diode, came out three times too high, and never let the boost conduct; it now has its own diode fed from vbp (MTHD 5/4 um, 25 % above the boost pair's quiescent side current).

*Settling, three attempts.* Threshold 0.53 uA: 4.6 ms at tt. Threshold 0.46 uA: 0.49 ms at tt, but at ff_cold the residual outp - outn of -42 mV at -50 mV of offset sat inside the boost's range, and the small-signal corner read 4 kHz. Threshold 0.50 uA: corner at most 464 Hz, settling 2.4 to 5.56 ms, over 5 ms at ss_cold and ss_hot, where the loop's corner with 50 mV of offset falls to 77 to 133 Hz: the main gain A0 is lowest there, and the steer's transconductance falls as its pair unbalances. The row stays in signoff/pending with its best figure.

*An offset that the transient did not see.* ``alter vemf dc`` changed the operating point but not the transient, which takes the sine's offset. The fixture's bridge_offset now sets both the DC value and the sine's offset of the one EMF source.

*Wrong operating points.* ngspice's Newton start and gmin stepping found states with outp - outn at -0.5 or -0.93 V and the loop pinned, which no power-up transient reaches. The servo benches now take a transient operating point (``optran 1 1 1 1u 10m 20u``) with nodesets at the integrator's reset level and the output common mode; tt, ss_hot and ff_cold then agree with the settling bench.

*.noise solved another circuit.* With fg_servo in the netlist (servo off), the noise row read 865 nV/rtHz at ss_cold and the model's noise run a gain of 0.004 for 92: ngspice solved .noise in a stale pivot order. Each noise run now starts from a reset and a stepped operating point after an ac run at the same points, and its figure is printed (benches) or accepted (fg/blocks.py) only when the noise analysis's own gain agrees with the ac gain within 1 %.

*Timestep too small.* The testpath bench aborted at 60.9 us at tt and at 0.5 us at ss_hot ("timestep too small", vdda's branch), with the servo off. Runs with the servo's device groups removed in turn (logic, mid reference, steer, sinks, integrator, boost, capacitor) found it in the sink group, and within it in the sink diode MNB at 12/8 um with its off switch; at 6/4 um the testpath bench runs at tt, ss_hot and ff_hot. The sinks stay at 84/8 um; RNB against RSP sets their ratio.

*PSRR with the servo off.* The first signoff run with fg_servo read 77.4 dB on the worst mismatch sample of the psrr_filtered row: the idle pair's drains floated on their junctions to the n-well at vdda and coupled into inp and inn through the series switches. MCFA and MCFB hold those drains at vss while act is low; the row's worst sample now reads 92.5 dB.

Drawn leaves, en transitions and antennas
-----------------------------------------
Failures met while drawing fg_inswitch, fg_outmux and fg_servo, and while mending the core's power-down transitions. Figures are from ``tools/sim.py`` runs at the corner named, with the leaves extracted unless said otherwise, and from ``signoff run`` on each configuration.

*Outputs under vss through an en pulse.* benches/en_pulse.sp holds en low for 1 us after settling. On the core as it was, outp and outn fell to -336 mV at tt (extracted): MVN, 1/0.5 um, took vbn down by 0.88 V in about 0.2 us, and the 1.8 pF Miller capacitors carried the step onto outputs that nothing drove, until the loads' drain junctions clamped them. Two NMOS on enb (MCN and MCP, 1/0.5 um) now hold the outputs at vss while en is low, and MVN is 0.42/4 um, so vbn comes down over about 2 us. With the clamps, MVN at 1/0.5 um still gave -60.9 mV at ss_cold and 0.42/1 um -14.8 mV (schematic core); at 0.42/4 um the lowest output is -5.5 mV at worst (ff_cold) in the signoff run, and the highest stays at least 12 mV under vdda. The clamps sit under CSN and CSP, mirrored, with MVN beside MCN, and their enb band runs under the MIM band on metal2.

*A bench reference that pulled its pin below vss.* The fixture's reference was an ideal 10 uA sink with 10 MOhm across it. We first made it an NMOS mirror (4/4 um) on its own 1.8 V supply, which stops at vss, but the mirror's current noise reached vbp, and through the servo's tail, which mirrors vbp, the input: the servo's zero-offset noise row read 7.12 nV/rtHz at ff_hot against 7, and its 50 mV row 54.8 nV/rtHz at ss_cold. The locked noise row did not move (5.21 nV/rtHz at tt), since in the pair the tail's noise is common mode. The reference's noise is the chip's to set, so the fixture's reference is now a current of 10 uA x (1 - exp(-v(iref) / 25 mV)), gated with en: it cannot pull its pin below vss and makes no noise, as before. On a 1 ms supply ramp with en high, iref never went below vss, the start-up bypass fired (0.98 V at tt and 1.05 V at ss_cold on the ramp inverter's output during the ramp), and the output common mode was within 10 mV of final 35.0 us after the ramp's end at tt and 55.4 us at ss_cold. On the 10 us ramp the startup row reads at most 18.7 us (ss_cold).

*A vdda dip with en held high.* With vdda taken to 0.8 V for 20 us (1 us edges) at 100 us, the output common mode was back within 10 mV of final 123.7 us after the dip at tt and 139.3 us at ss_cold, and 14.9 us at ff_hot. At ff_hot the start-up bypass fires again; at tt and ss_cold it does not, because the timer capacitor only falls to vdda through MT (0.89 V at tt, 0.94 V at ss_cold), which stays above the ramp inverter's threshold once vdda is back. The filter then recharges through 9.6 MOhm. A reset of the timer from vdda needs a level that tells a dip from normal operation, and the vdda domain has none at ss_cold: vbp sits at 0.40 V there in normal operation (0.69 V at tt) and at 0 V in the dip, and an inverter on vdda cannot put its threshold above vdda - |Vtp|, about 0.72 V at ss_cold, against the timer's 0.94 V. The chip's sequencer is expected to pulse en after a brown-out, as it does at power-up (wake-up at most 22.3 us, ss_cold). The item stays in signoff/pending.

*PSRR by path.* The budget comes first, on the circuit before the changes of this section. The worst of 40 samples of the psrr_filtered row, before the changes of this section, was tt sample 2 at 92.47 dB (signal gain 90.6). We gave each PMOS source and n-well on vdda its own supply source in a copy of that run's deck, with the ripple on one at a time; the phasors add up to the total within 1e-4. A transistor's source and its n-well split apart give two large terms that cancel (the tail's source and well are each about 13 times the total), so the budget groups the terms by what the ripple moves:

.. list-table::
   :header-rows: 1

   * - entry
     - vdda to outp - outn
     - PSRR alone
     - share of the total phasor
   * - vcm_ref divider (through MDS)
     - -51.4 dB
     - 90.5 dB
     - 105 %
   * - tail current through vbp (M5 and MB with their wells, CF, the vbp wiring, the servo's wells on vbp, MT, MPU)
     - -57.5 dB
     - 96.6 dB
     - -12 %
   * - error amplifier's tail M8 with its well
     - -69.7 dB
     - 108.8 dB
     - 12 %
   * - the rest (enable logic, servo supplies, wiring to outp, outn, vbn, inp, inn)
     - -79.3 dB
     - 118.4 dB
     - -5 %

So the divider through its filter is still the leading path, and the tail current through vbp partly cancels it. With every leaf extracted and the reference below, the worst of the 40 samples reads 93.07 dB (tt, sample 18).

*The filter's resistor in .noise.* res_xhigh_po makes no noise in .noise. We ran the noise bench with a plain resistor of each filter segment's nominal value (2 kOhm/sq) in parallel with the segment, which keeps every device and mismatch draw of the extracted netlist: the input noise rose from 5.25628 to 5.25631 nV/rtHz on the worst PSRR sample (tt, seed 2) and from 5.16102 to 5.16105 on seed 30, a share of 0.02 nV/rtHz; without mismatch it is unchanged (5.20999 at tt, 5.81576 at ff_hot). Replacing the segments instead of adding to them renumbered the mismatch draws of every other device and moved the noise by up to 0.8 nV/rtHz, so that comparison measures nothing.

*Antennas.* The project's own check (tools/antenna.py, the kit's ratios from its Magic technology file, partial model, with diode relief as the kit's technology LEF writes it) read 403 against 400 on the bypass gate band of the core, a metal2 band from the cell's edge to MBY's 1 x 0.15 um gate. Every gate band of the error amplifier's row now ends at its last gate; the worst metal2 ratio on the core is 277.

*Outputs routed unalike.* outn's band in the bottom channel ran 82.6 um and outp's 57 um, and the pair's tail risers crossed outn's bands twice and outp's once: 1069.3 against 1057.1 fF after the clamps were added. The outp band now mirrors the outn band about the centre line, and the tail risers run on across the lower row's outp band: 1065.0 against 1069.4 fF (0.41 %), and 192.86 against 192.37 fF to vbn. RSN and RSP stay mirrored about the centre of the divider between them (x = 22.8 um), since the error amplifier takes the left of the loop band.

*Short gates and the row procedure.* The kit's generator puts the gate contacts of a multi-finger device with L = 0.15 um on both sides and widens the pitch, while the shared ``mos`` procedure expects one side. fg_inswitch and fg_servo draw such devices as single-finger units (``islands`` in fg_inswitch, ``row`` in fg_servo); devices with longer gates still use ``mos``.

*Slow servo extraction.* fg_servo first drew its 2 kOhm/sq resistors as 88 segments of 12.5 um. Each segment is a subcircuit with expressions in the kit's model, and the supply bench took 17.3 s with the servo extracted against 8.1 s with its schematic, and 9.4 s with plain resistors in those segments. RDEG and RB are now 16 and 4 segments of about 53 and 50 um, in a taller resistor row: 10.0 s with the cell as it now stands (39,103 um2, against 30,008 um2 as first drawn).

*The drawn servo's mirrors and references.* The first extraction of fg_servo set the servo loop's corner at 731 Hz at ff_cold, against 398 Hz with its schematic, and vm 25 % high. Two causes. The integrator's 10:1 mirrors were drawn as four 5 um fingers against one 2 um finger, where the schematic has ten 2 um fingers against one: at tens of nA a finger of another width falls in another model bin, and the ratios moved. A single finger of 20 um was worse (960 Hz). The diodes are now ten 2 um fingers each, in a row of their own per type, A B B A. And the kit's poly resistor model adds a head of about 0.7 kOhm to every segment, so RM drawn in ten segments was 7.5 % above the schematic's one (a deck of both, tt), and MM, drawn as two 4 um fingers for one of 8 um, gave 16 % more current. RM and RNB are now two and three segments, and MM one finger. The extracted loop's corner is at most 398.6 Hz (ff_cold), and vm within 1 % of the schematic's.

*Floating integrator sources.* With the servo off, nothing held the integrator pairs' sources sia, sib, ska and skb: RDEG and RB, 88 segments of a voltage-dependent model between nodes that only off transistors touched, gave ngspice singular matrices, and four of the 40 offset samples and the servo_range run at ss_cold ended with "out of range" errors. Four NMOS on actb (0.42/0.15 um) now hold those nodes at vss while the servo is off.

*capm.10 missed a MIM over a whole diffusion.* The own check counted the edges of a layer that straddles a MIM, as the kit's deck writes the rule, so a diffusion under the whole MIM gave no marker. Each overlap now counts too, with known-answer cases of a diffusion under the whole MIM and of two islands under one.

*The servo's injected noise, three attempts.* signoff/preamp_servo.toml judges the drawn servo by its noise at zero offset (the root difference of the chain's input noise with servo_en high and low, bridge noiseless), at most 1.5 nV/rtHz, because that figure and not the correction range (55 mV at tt against 50) is the one with no margin. It reads 3.22 to 3.73 nV/rtHz (ff_hot) with the servo drawn. The noise listing at tt puts 35 % of it in the pair's arms RFA and RFB, 21 % in MFA and MFB, 17 % in the sink resistors, 11 % in the sinks and 11 % in the integrator's output mirrors. Attempts, each on a copy at tt with the range rows rerun: sinks of four times the area with 16 kOhm of degeneration, 3.37 (all range rows met, 0.15 V left across the sinks at ss_hot); then half the sinks' standing current, 3.22, with the inputs 12 mV higher; then the integrator capacitors doubled to 29.6 pF, 2.86 at tt and 3.18 at ss_hot, where settling rose to 5.42 ms (5.00 to 5.08 ms with twice the integrator's Gm and boost). A degenerated pair that steers 25 uA over the 0.31 V that vi can swing has a transconductance near 80 uS, whose thermal noise alone is about 2.3 nV/rtHz at the input, so 1.5 needs a steer with a few uA of standing current at zero offset (class AB) and a faster integrator. The cell keeps its sizes, and the row stays in signoff/pending with its best figure.

*The switch fault moved to its own row.* With the leaves extracted, the planted bridge switches of 6 um (schematic and layout script alike) raise the model's switch term from 0.85 to 2.97 nV/rtHz at tt and from 1.40 to 5.35 at ss_hot (``signoff sim signoff/preamp.toml model`` with and without the patch); the model still matches the transistors. The fault now stands in signoff/preamp_inswitch.toml against the switches' own row of at most 2.0 nV/rtHz, which it breaks whatever the rest of the chain's noise becomes.
