Design review
=============

The plan was reviewed before circuit work by reading the specification and the plan and working concrete cases through them. A second set of cases (12 and 13) was found later by reading the plan, with nothing simulated. Case 12 was not simulated in its planned form here: the circuit was built with the suggested fix and measured. Case 14 was found by the testpath bench while building the first circuit.

Cases 15 to 23 come from a review of the first circuit and of the plan for the drawn core, the model and the controller. 15 and 16 were found by typing the make targets as the specification writes them, 17 by reading the cmloop bench, 18 to 22 by a reviewer with no part in the plan (18 shown with the node renaming of an extracted run, 20 with small d_cosim decks in ngspice 45), and 23 by running ``make test`` on a fresh clone.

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
     - Pair of 4 x 1250/3 um a side (W/L near 1700), 280 uA tail: gm1 2.1 to 2.7 mS, gain 38.6 dB or more. Resized before drawing to 4 x 700/2 um and 360 uA: gm1 2.5 to 3.1 mS, gain 36.85 dB or more (extracted).
     - gain and function rows at every corner; ``make devices`` prints gm1_ms
   * - 2
     - Flicker missing from the noise budget: 400/1 um pair and 20/2 um loads give 18 to 28 nV/rtHz.
     - serious
     - 15000 um2 of gate a side, loads 200/20 um (the model's longest L). Total 5.80 nV/rtHz at the worst corner. Resized before drawing to 5600 um2 a side, 240/20 um loads and 360 uA: 5.59 nV/rtHz at the worst corner (extracted).
     - noise row at every corner; ``make devices`` prints thermal and flicker shares of the pair and the loads
   * - 3
     - The long loads put tens of pF on vbn, and the pad moves the output pole.
     - serious
     - See 12: a high-impedance error amplifier output with Miller capacitors. Phase margin 76.7 deg or more (extracted core).
     - cm_phase_margin, three pm_deg lines (2 pF, pad on outp, pad on outn)
   * - 4
     - ss_cold: lvt Vsg near 0.77 V leaves the tail at the triode edge.
     - moderate
     - Pair n-wells on the common source; M5 at Vdsat near 0.12 V. M5's Vsd minus Vdsat is 214 mV at ss_cold.
     - lowsupply_gain; ``make devices`` prints m5_headroom_mv, and tests/test_runs.py holds it above 50 mV at every corner
   * - 5
     - ss_cold: the ratiometric vcm_ref spends 50 mV of the 100 mV window.
     - moderate
     - Error amplifier inputs of 16 um2; the high-gain loop leaves a few mV on top of the 50 mV. Worst sample -66.6 mV (extracted core).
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
