Design review
=============

The plan was reviewed before circuit work by reading the specification and the plan and working concrete cases through them. A second set of cases (12 and 13) was found later by reading the plan, with nothing simulated. Case 12 was not simulated in its planned form here: the circuit was built with the suggested fix and measured. Case 14 was found by the testpath bench while building the first circuit.

Cases 15 to 23 come from a review of the first circuit and of the plan for the drawn core, the model and the controller. 15 and 16 were found by typing the make targets as the specification writes them, 17 by reading the cmloop bench, 18 to 22 by a reviewer with no part in the plan (18 shown with the node renaming of an extracted run, 20 with small d_cosim decks in ngspice 45), and 23 by running ``make test`` on a fresh clone.

Cases 24 to 37 come from a review of the whole built IP and of the plan for power-down, the reference filter and the offset servo. Cases 24, 25, 27, 28, 32, 33, 36 and 37 are fixed in the circuit and the redrawn core below; cases 26, 29, 30, 31, 34 and 35 belong to the offset servo and the test path, and are entered with the runs that cover them (figures from ``signoff run signoff/preamp.toml`` with fg_core extracted and fg_servo from its schematic).

Cases 38 to 47 come from a review of the mended core and of the plan for the drawn blocks and the macro, and are entered with the runs that cover them: figures from ``signoff run`` on signoff/preamp.toml with every leaf extracted, and on each leaf's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - tt, pair at 400/1 um and 80 uA: gm1 is 1.14 mS and the gain 33.1 to 33.5 dB, under 34 dB.
     - serious
     - Pair of 4 x 1250/3 um a side (W/L near 1700), 280 uA tail: gm1 2.1 to 2.7 mS, gain 38.6 dB or more. Resized before drawing to 4 x 700/2 um and 360 uA: gm1 2.5 to 3.1 mS, gain 36.85 dB or more (extracted). With the redrawn core (28 um fingers, cases 24 to 37): 4 x 560/2 um a side, gain 35.97 dB or more (extracted).
     - gain and function rows at every corner; ``make devices`` prints gm1_ms
   * - 2
     - Flicker missing from the noise budget: 400/1 um pair and 20/2 um loads give 18 to 28 nV/rtHz.
     - serious
     - 15000 um2 of gate a side, loads 200/20 um (the model's longest L). Total 5.80 nV/rtHz at the worst corner. Resized before drawing to 5600 um2 a side, 240/20 um loads and 360 uA: 5.59 nV/rtHz at the worst corner (extracted). Redrawn with 4480 um2 a side and 224/20 um loads: 5.82 nV/rtHz at the worst corner (extracted).
     - noise row at every corner; ``make devices`` prints thermal and flicker shares of the pair and the loads
   * - 3
     - The long loads put tens of pF on vbn, and the pad moves the output pole.
     - serious
     - See 12: a high-impedance error amplifier output with Miller capacitors. Phase margin 76.7 deg or more (extracted core).
     - cm_phase_margin, three pm_deg lines (2 pF, pad on outp, pad on outn)
   * - 4
     - ss_cold: lvt Vsg near 0.77 V leaves the tail at the triode edge.
     - moderate
     - Pair n-wells on the common source; M5 at Vdsat near 0.12 V. M5's Vsd minus Vdsat is 214 mV at ss_cold (203 mV with the redrawn core).
     - lowsupply_gain; ``make devices`` prints m5_headroom_mv, and tests/test_runs.py holds it above 50 mV at every corner
   * - 5
     - ss_cold: the ratiometric vcm_ref spends 50 mV of the 100 mV window.
     - moderate
     - Error amplifier inputs of 16 um2; the high-gain loop leaves a few mV on top of the 50 mV. Worst sample -66.6 mV (extracted core); -72.5 mV with the redrawn core.
     - lowsupply_cm and offset rows
   * - 6
     - Controller: stale bits complete the key of a cut command.
     - moderate
     - Not built yet; the rule (apply only after exactly 8 bits, clear on apply and reset) stays in the plan.
     - pending: fg_testctl, logic rows
   * - 7
     - A .dc null never advances time, so a controller in d_cosim stays in reset.
     - moderate
     - The testpath bench nulls inside a transient (slow ramp of test_in, zero crossing of outp - outn), then applies its tone.
     - testpath_gain; pending: testpath_through_controller
   * - 8
     - Command 1010_0001 meant two different mux states.
     - minor
     - The mux is set apart from the input mode and is off after reset.
     - cmloop runs the pad in normal mode; pending: fg_testctl
   * - 9
     - A 42.5 uVrms tone sits below the default tolerances.
     - minor
     - The chain bench sets reltol 1e-5, vntol 1 nV and a 0.5 us step, and fits over whole cycles.
     - function rows; known-answer tests of the sine fit
   * - 10
     - An arm's source is half the EMF, and test_out carries one output: a bench can be off by 2.
     - minor
     - One EMF source drives the four arms; the channel readings combine as a complex difference.
     - known-answer tests of the post code; the chain bench fits both the EMF and the output
   * - 11
     - Switches sized at ss_cold reach 85 Ohm at ss_hot.
     - minor
     - 60/0.15 um switches: 57 Ohm at both ss_cold and ss_hot.
     - noise row at ss_hot; ``make devices`` prints switches_nv
   * - 12
     - A diode-loaded error amplifier cannot give both 55 deg and an accurate output level: at 0.24 mS and 64 pF on vbn the loop corrects about 16 uA/V, so 2 uA of error moves the outputs by about 110 mV.
     - serious
     - The error amplifier drives vbn from its mirror output (high impedance), degenerated to about 9 uS, with 1.8 pF Miller capacitors from outp and outn to vbn. Phase margin 76.7 to 86.3 deg with and without the pad on the extracted core; the loop error is a few mV (output common mode 0.453 V at ss_cold against 0.45 V by design).
     - cm_phase_margin and lowsupply_cm rows
   * - 13
     - Gain and noise are binding after extraction, but kind models judges the schematic, and an extracted core alone leaves out the input switches.
     - serious
     - The core is drawn (layout/fg_core.tcl) and signoff/preamp.toml gives it its layout key, so every row of the whole chain runs on the extracted core with the schematic switches and mux in place: 36.85 dB and 5.59 nV/rtHz at the worst corners. signoff/preamp_core.toml signs off the drawn core alone (drc, lvs, pex, core_gain 36.85 dB worst).
     - gain and noise rows of signoff run signoff/preamp.toml; signoff run signoff/preamp_core.toml
   * - 14
     - Drive mode with vtref = vdda / 3 biases the pair 60 mV away from the bridge's 0.6 V at 1.62 and 1.98 V. The pair's rds moves with its Vsd, so the test path read +2.2 % at ff_hot and -1 % at ss_hot against the normal path.
     - moderate
     - vtref is the midpoint of bridge_p and bridge_n through two 11 kOhm resistors, switched in only in short and drive modes. The test path now reads within 0.5 % at every corner.
     - testpath_gain row
   * - 15
     - ``make sim CORNER=ss VDD=1.62 TEMP=-40``, as the specification types it, stopped with "no corner ss".
     - serious
     - CORNER takes a process name (tt, ss, ff) with res and cap as the locked corners of that process have them, as well as the named corners; RES and CAP override them.
     - tests/test_runs.py runs that exact command line
   * - 16
     - ``make sim`` looked for m5_headroom_v while the ac deck printed m5_headroom_mv, so the tail's headroom never showed.
     - minor
     - ``make sim`` prints m5_headroom_mv, gm1_ms and gm3_ms from the devices bench.
     - ``make sim`` output, checked by tests/test_runs.py
   * - 17
     - Once the core is drawn, the cmloop bench still carried estimated wire loads on vbn, vbp, outp and outn, so the phase margin judged estimates.
     - moderate
     - The bench takes the subcells from the LVS netlist and the loads on those four nets from the extraction (tools/wireloads.py over ``signoff extract``'s netlist).
     - cm_phase_margin row, 76.7 deg worst
   * - 18
     - With the core extracted, ac.sp's M5 probe and noise.sp's gm and noise-share probes stop ngspice with "no such device", voiding gain, noise and both low-supply rows at every corner.
     - serious
     - The row decks print only port and top-level figures. Device figures moved to benches/devices.sp, built from the schematic subcells like cmloop.
     - ``signoff run signoff/preamp.toml`` with the layout key in (gain, noise and both low-supply rows met); ``make devices``
   * - 19
     - A circuit fault patched into fg_amp's schematic is not caught once preamp.toml simulates the extraction of the unchanged layout.
     - serious
     - The two circuit faults are in fg_inswitch (bridge switches at W = 6 um, fails noise) and fg_outmux (transmission gates driven with the wrong polarity, fails gain); the layout fault patches the layout script and fails lvs.
     - faults check of both configurations, run with the layout key in
   * - 20
     - d_cosim with Icarus runs once per ngspice process. A second analysis after ``reset`` prints "This VVP simulation has already run and can not be reused" and leaves the controller's outputs at 0, and two transients hang. The testpath bench ran an .ac, then a null and a tone transient for each channel.
     - serious
     - Every bench that carries the controller runs exactly one analysis and sets ``minutes``. The testpath bench is one transient: reset, inputs shorted and read at the pad, the null ramp with the tester's hold, the tone on each mux channel and the normal path from the bridge. The chain bench carries the controller from power-up.
     - testpath_gain and the function and start-up rows in ``signoff run signoff/preamp.toml``; ``make testmode``
   * - 21
     - tools/sim.py neither expanded $ROOT nor placed the controller's compiled file in its run folder as signoff does, so ``make testmode`` would fail or hang on a clean clone.
     - moderate
     - tools/sim.py links each sim_args file into the run folder under its lower-case name, makes other $ROOT paths absolute, stops on a missing file, empties its run folder first and has a time-out.
     - ``make testmode`` on a clean clone with a time-out (tests/test_runs.py)
   * - 22
     - A model bench that lists fg_core alone cannot simulate the switches' noise term.
     - minor
     - The model bench lists fg_core and fg_inswitch.
     - model_noise row
   * - 23
     - On a fresh clone, ``make test`` stopped with "No module named pytest", because only .ci/run installed the Python packages.
     - moderate
     - ``make test`` depends on ``make packages``, which installs requirements.txt where an import fails.
     - ``make packages`` in a fresh virtual environment without pytest
   * - 24
     - The Miller capacitors sat over the load rows and CF over a pair row's edge, against the kit's capm.10; signoff's drc passed, since neither of its decks has the rule.
     - serious
     - Core redrawn with every MIM over field, with only metal2 bands under them. tools/capm10.py counts capm.10's markers on the built GDS as the kit's KLayout deck writes the rule; pending row ``capm.10`` names it as the check that stands in.
     - tests/test_capm10.py in ``make test``: 0 markers on build/layout/fg_core.gds; known answers on small GDS files made by the test (a MIM over diffusion gives markers, over field none)
   * - 25
     - PSRR 79.7 dB on the worst of 40 samples, set by the ratiometric vcm_ref path.
     - moderate
     - vcm_ref low-passed: 9.6 MOhm of 2 kOhm/sq poly and 4.3 pF of MIM, 3.9 kHz at tt. 89.6 dB on the worst of 40 samples, core extracted (the goal of 90 dB is not reached).
     - psrr_filtered row (at least 85 dB, 40 samples) and the psrr stretch row in ``signoff run signoff/preamp.toml``
   * - 26
     - A DC bridge offset of 1.37 mV at ss_hot (2.08 mV at tt) cost 1 dB of gain, and 2.45 mV took it under 34 dB: the loads leave saturation. The compass reports about 50 mV of bridge offset.
     - serious
     - Offset servo mode (fg_servo, servo_en pin): an integrator senses outp and outn at its gates and steers a push-pull current into inp and inn. With it on, -50 and +50 mV leave the 22.5 kHz gain within 0.15 dB of its zero-offset value at every corner. With it off, the input range is 1.87 mV at tt (benches/input_range.sp).
     - servo_gain and servo_gain_change rows at every corner; the servo_polarity fault; ``make model`` prints the input range with the servo off and on
   * - 27
     - fg_core was 54,627 um2, 41 % of it without devices.
     - moderate
     - The loop's devices sit beside the resistor arrays, the enable logic, CT and RF in the tail band beside and under M5, and the trunks run as metal3 risers over the rows: 48,247 um2 (209.5 x 230.4 um) with the filter and the power-down switches in.
     - core_area row (at most 54,627 um2) and a goal of 50,000 um2 in ``signoff run signoff/preamp_core.toml``
   * - 28
     - Load rows B A B A B / A B A B A with centroids 5.3 um apart, and translated Miller and sense capacitors: outp to vbn 260.45 fF against outn to vbn 253.93 fF.
     - minor
     - Loads as 4 units a side, B A A B over A B B A with a dummy at each row end; CCP, CSP and CR2 are CCN, CSN and CR1 turned sideways; outp and outn risers mirror each other. Extracted coupling to vbn: outp 192.9 fF, outn 192.4 fF.
     - tests/test_wireloads.py reads build/extracted/fg_core.spice and holds the two within 1 %
   * - 29
     - The testpath null compared outp with outn, nodes a tester cannot reach, and the offsets printed by ``make testmode`` were checked by nothing.
     - moderate
     - The null reads test_out only, through the mux, each channel against a stored level, with an up and a down ramp averaged so that the pad's lag cancels. ``make testmode`` prints the shorted offset over the pads' gain beside the null.
     - testpath_gain row; tests/test_runs.py runs ``make testmode`` on mismatch seed 270 and holds the two within the tolerance it states (seed 161, the case before every leaf was extracted, stays as an expected failure: its offset fell to 0.19 mV)
   * - 30
     - The mux made before it broke: on outp to outn both gates drove more than 0.35 V for 0.03 to 0.06 ns.
     - minor
     - fg_outmux has weak-on, strong-off gate drivers as fg_inswitch has.
     - tests/test_outmux_switching.py: a break-before-make transient at ss_cold and ff_hot in which the two gates never drive together
   * - 31
     - While vddd ramped through 0.3 to 0.74 V the five selects floated up together, to 0.46 V at ss_cold.
     - minor
     - Weak pull-downs, each kept by its own inverter, hold the selects (fg_inswitch, fg_outmux) and servo_en (fg_servo) low while vddd ramps.
     - the chain bench prints select_ramp_max_v, the highest select level during the supply ramp, at every corner
   * - 32
     - The inp and inn bands were fed from one end.
     - minor
     - Each is fed by a metal3 riser on the centre line, from the top edge to the middle of its band.
     - noise row (5.82 nV/rtHz worst, extracted)
   * - 33
     - With vbp tied to vdda, the bench's 10 uA reference kept drawing through the gate filter, so standby read 10 uA.
     - serious
     - en input: a transmission gate opens the iref pin, MPU pulls vbp to vdda, MVN and MVS pull vbn and vcm_sense to vss, MDS cuts the divider from vdda; the bench fixture gates its reference with en. Standby at most 77 nA (ff_hot), 0.77 nA at tt.
     - standby row at every corner; every locked row is measured with en high
   * - 34
     - A class-B steer puts its whole current into one input: in short mode a 6 mV offset lifts the inputs 119 mV through vtref, and a normal-to-short change at 50 uA lifts them 299 mV, which puts M5 in triode at ss_cold.
     - serious
     - Push-pull steer: a PMOS pair sources the tail into inp and inn and two NMOS sinks draw half of it each back out, so the net current into the bridge is the tail less the sinks, not the steer. The servo acts in normal mode only: with sel_bridge, servo_en or en low its tail, sinks and integrator are off, series switches part the pair from inp and inn, and the integrator is reset to its mid level.
     - servo_settle row (with 1 ms of short mode between two normal records); every locked row runs with servo_en low
   * - 35
     - The plan counted the lever as 1 kOhm, but pushing one side and pulling the other makes it 2 kOhm: loop gain 9, corner 990 Hz.
     - moderate
     - Integrator of about 1.4 nS into 14.8 pF, set by 6 MOhm of degeneration and a 100:1 current attenuation rather than by a starved tail, with a boost path that slews the integrator at up to 20 V/ms beyond 0.1 V of outp - outn. The corner is at most 464 Hz (ff_cold) at 0, -50 and +50 mV.
     - servo_corner row at every corner; servo_settle row (pending, see signoff/pending); the model's corner against the transistors' in ``make model``
   * - 36
     - A 50,000 um2 core could not hold the filter: its MIM over field alone is 4,900 um2.
     - moderate
     - The filter takes 2 kOhm/sq poly, so its MIM is 4.3 pF (2,100 um2) for the same pole, and the loads and pair rows, narrowed to 28 um fingers, set the core's width. 48,247 um2.
     - core_area row and the area goal in ``signoff run signoff/preamp_core.toml``
   * - 37
     - The trial filter (1000 um, 9.8 pF) gave a 14.8 kHz pole extracted, and a divider kept alive in power-down drew 2.8 uA at ff while its capacitor still started empty.
     - moderate
     - Pole at 3.9 kHz at tt, 5.2 kHz at ff_cold (an .ac run of the filter alone); the divider is off in power-down; a start-up timer shorts the filter resistor for 14 to 29 us after en rises (wakeup bench, schematic core, tt, ss_cold and ff_hot), also at power-up. Start-up at most 15.7 us (ss_cold), wake-up at most 25.0 us (tt).
     - psrr_filtered, startup and wakeup rows at every corner
   * - 38
     - en low for 1 us, then high: outp and outn fell to -0.35 V at tt and -0.40 V at ss_cold (extracted core), because MVN dropped vbn by 0.88 V in 0.2 us and the Miller capacitors carried the step onto undriven outputs.
     - serious
     - MCN and MCP (1/0.5 um, on enb) hold outp and outn at vss while en is low, and MVN is 0.42/4 um, so vbn falls over about 2 us. Lowest output -5.5 mV (ff_cold), highest at least 12 mV under vdda; standby at most 151 nA (ff_hot) and wake-up at most 22.3 us (ss_cold) are still met.
     - en_pulse row (benches/en_pulse.sp) at every corner; standby and wakeup rows
   * - 39
     - The bench reference, an ideal 10 uA sink with 10 MOhm across it, held iref at -0.72 V while vdda ramped over 1 ms, and pulled it to -100 V with the pin open.
     - moderate
     - The fixture's reference current falls to zero as its pin nears vss, and follows en. On a 1 ms ramp with en high, iref never went below vss and the output common mode settled 35.0 us (tt) and 55.4 us (ss_cold) after the ramp (doc/design_notes.rst); start-up on the 10 us ramp at most 18.7 us (ss_cold).
     - startup row at every corner; the 1 ms ramp runs in the design notes
   * - 40
     - The start-up timer is reset only by en, so a vdda dip with en held high does not restart it.
     - minor
     - Not fixed. After a dip to 0.8 V for 20 us the common mode is back in 123.7 us (tt) and 139.3 us (ss_cold), 14.9 us at ff_hot, where the timer fires again; the vdda domain has no level that tells the dip from normal operation at ss_cold. The chip's sequencer must pulse en after a brown-out; the item stands in signoff/pending as vdda_dip.
     - the dip runs at tt, ss_cold and ff_hot in doc/design_notes.rst
   * - 41
     - PSRR 89.6 dB on the worst sample, with about two thirds of the ripple entering elsewhere than vcm_ref.
     - moderate
     - A budget by path on the worst sample (tt, sample 2, 92.47 dB before this change): the vcm_ref divider alone 90.5 dB, the tail current through vbp 96.6 dB partly cancelling it, M8 108.8 dB, the rest 118.4 dB (doc/design_notes.rst). No circuit change; the worst of 40 samples now reads 93.07 dB.
     - psrr and psrr_filtered rows; the budget in the design notes
   * - 42
     - res_xhigh_po makes no noise in .noise, so the 9.6 MOhm filter resistor was silent in every noise run.
     - minor
     - A noise run with a plain resistor of each filter segment's nominal value beside the segment: 0.02 nV/rtHz on the worst PSRR samples, nothing without mismatch (doc/design_notes.rst).
     - noise row; the run in the design notes
   * - 43
     - signoff runs no antenna rule, and the bypass gate band read a metal2 ratio near 400 on MBY's gate.
     - serious
     - Every gate band of the error amplifier's row ends at its last gate (core worst metal2 ratio 277 of 400). tools/antenna.py checks the kit's ratios on every drawn GDS, with known-answer cases of a long stub on a small gate, half the stub, and the stub with a diode; pending row antenna ('tool:').
     - tests/test_antenna.py in ``make test``: 0 violations on fg_core, fg_inswitch, fg_outmux and fg_servo
   * - 44
     - outn's band in the bottom channel ran 82.6 um against outp's 57 um: 1067.4 against 1051.3 fF.
     - minor
     - The output bands are mirrored about the centre line, and the pair's tail risers cross each output band twice: 1069.4 against 1065.0 fF (0.41 %). RSN and RSP stay mirrored about the divider's centre, 22.8 um right of the core's centre line, since the error amplifier takes the left of the loop band.
     - tests/test_wireloads.py: outputs to vbn and each output's total within 1 %
   * - 45
     - The own capm.10 check counted only straddling edges, so a MIM wholly over a diffusion gave no marker.
     - minor
     - Every overlap of a MIM with nwell, diff, tap, poly, li1 or met1 counts as well.
     - tests/test_capm10.py: a diffusion under the whole MIM and two islands under one; 0 markers on fg_core and fg_servo, no MIM in fg_inswitch and fg_outmux
   * - 46
     - Once the leaves have layout keys, faults that patch only a schematic change nothing that the chain simulates.
     - serious
     - switch_width, mux_polarity and servo_polarity patch the schematic and the layout script alike, and rebuild netlist and GDS. fg_inswitch's script also carries a layout fault (the bridge switches' drains swapped).
     - faults check in signoff/preamp.toml, preamp_inswitch.toml and preamp_outmux.toml, with every leaf extracted
   * - 47
     - The switch-width fault was caught only while the rest of the noise stayed near 5.8 nV/rtHz at ss_hot.
     - moderate
     - The project's own row switch_noise in signoff/preamp_inswitch.toml, at most 2.0 nV/rtHz on the switches' added noise (1.40 worst, ss_hot; goal 1.5), is the fault's target. With the fault the model's switch term reads 2.97 nV/rtHz at tt and 5.35 at ss_hot (0.85 and 1.40 without).
     - faults check of signoff/preamp_inswitch.toml
