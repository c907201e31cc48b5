Design review
=============

The plan was reviewed before circuit work by reading the specification and the plan and working concrete cases through them. A second set of cases (12 and 13) was found later by reading the plan, with nothing simulated. Case 12 was not simulated in its planned form here: the circuit was built with the suggested fix and measured. Case 13 needs the layout. Case 14 was found by the testpath bench while building the first circuit.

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
     - Pair of 4 x 1250/3 um a side (W/L near 1700), 280 uA tail: gm1 2.1 to 2.7 mS, gain 38.6 dB or more.
     - gain and function rows at every corner; the noise bench prints gm1_ms
   * - 2
     - Flicker missing from the noise budget: 400/1 um pair and 20/2 um loads give 18 to 28 nV/rtHz.
     - serious
     - 15000 um2 of gate a side, loads 200/20 um (the model's longest L). Total 5.80 nV/rtHz at the worst corner.
     - noise row at every corner; the noise bench prints thermal and flicker shares of the pair and the loads
   * - 3
     - The long loads put tens of pF on vbn, and the pad moves the output pole.
     - serious
     - See 12: a high-impedance error amplifier output with Miller capacitors. Phase margin 76.6 deg or more.
     - cm_phase_margin, three pm_deg lines (2 pF, pad on outp, pad on outn)
   * - 4
     - ss_cold: lvt Vsg near 0.77 V leaves the tail at the triode edge.
     - moderate
     - Pair n-wells on the common source; M5 at Vdsat near 0.11 V. M5's Vsd minus Vdsat is 237 mV at ss_cold.
     - lowsupply_gain; the ac bench prints m5_headroom_mv
   * - 5
     - ss_cold: the ratiometric vcm_ref spends 50 mV of the 100 mV window.
     - moderate
     - Error amplifier inputs of 16 um2; the high-gain loop leaves a few mV on top of the 50 mV. Worst sample -61.7 mV.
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
     - noise row at ss_hot; the noise bench prints switches_nv
   * - 12
     - A diode-loaded error amplifier cannot give both 55 deg and an accurate output level: at 0.24 mS and 64 pF on vbn the loop corrects about 16 uA/V, so 2 uA of error moves the outputs by about 110 mV.
     - serious
     - The error amplifier drives vbn from its mirror output (high impedance), degenerated to about 9 uS, with 1.8 pF Miller capacitors from outp and outn to vbn. Phase margin 76.6 to 85.7 deg with and without the pad; the loop error is a few mV (output common mode 0.452 V at ss_cold against 0.45 V by design).
     - cm_phase_margin and lowsupply_cm rows
   * - 13
     - Gain and noise are binding after extraction, but kind models judges the schematic, and an extracted core alone leaves out the input switches.
     - serious
     - Not built yet. A kind analog configuration of fg_core with gain and noise rows at all five corners, simulating the extracted core with the input switches in place, comes with the layout.
     - pending: fg_core_layout, fg_core_extracted
   * - 14
     - Drive mode with vtref = vdda / 3 biases the pair 60 mV away from the bridge's 0.6 V at 1.62 and 1.98 V. The pair's rds moves with its Vsd, so the test path read +2.2 % at ff_hot and -1 % at ss_hot against the normal path.
     - moderate
     - vtref is the midpoint of bridge_p and bridge_n through two 11 kOhm resistors, switched in only in short and drive modes. The test path now reads within 0.5 % at every corner.
     - testpath_gain row
