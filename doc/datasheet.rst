first-gauge datasheet
=====================

first-gauge is a low-noise preamplifier for a 2 kOhm piezoresistive Wheatstone bridge, made for the two-axis MEMS compass on SKY130. It amplifies the bridge's 22.5 kHz output by about 39 dB in one open-loop, fully differential stage and adds about 5 nV/rtHz at the input, less than the bridge's own 5.8 nV/rtHz. A continuous-time common-mode loop holds the outputs at vdda x 5/18 (0.5 V at 1.8 V), so the next stage sees a fixed level. For production test, input switches disconnect the bridge and short the inputs or drive one of them from a test-input pad, and a mux routes either output to a test-output pad. A small serial controller on three pins sets those switches and returns to normal mode at reset.

Four analog blocks are drawn and extracted: the core (input pair, common-mode loop and bias mirror, 209.5 x 230.4 um), the input switches (45.2 x 56.9 um), the output mux (30.9 x 21.4 um) and the offset servo (141.5 x 276.4 um). The controller is synthesised SystemVerilog on sky130_fd_sc_hd. Every figure of the whole chain below is simulated with the four blocks extracted.

.. image:: fg_core_layout.png
   :alt: layout of fg_core

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda
     - supply
     - analog supply, 1.62 to 1.98 V
   * - vddd
     - supply
     - supply of the switch drivers, the mux drivers and the controller, 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - bridge_p, bridge_n
     - analog input
     - bridge outputs, 0.6 V common mode, 1 kOhm source on each
   * - outp, outn
     - analog output
     - amplified signal, common mode vdda x 5/18, up to 2 pF each
   * - iref
     - bias
     - 10 uA drawn out of the pin by an external reference
   * - en
     - logic input
     - high (vddd level) for operation, low for power-down
   * - servo_en
     - logic input
     - high (vddd level) for the offset servo in normal mode; held low by a keeper while vddd ramps
   * - test_in
     - analog input
     - test-input pad (drive mode)
   * - test_out
     - analog output
     - test-output pad, up to 10 pF; high impedance with the mux off
   * - test_clk, test_data, test_load
     - logic input
     - serial command port on vddd, test_clk up to 10 MHz
   * - rst_n
     - logic input
     - active-low reset from the chip's power-on reset, asynchronous assert

Normal operation
----------------
After reset the bridge is connected to the inputs and the mux is off. The outputs carry the bridge signal, amplified by gm1 (rds1 // rds3 // Rs) with the pair's transconductance gm1 and the output resistances of the pair, the loads and the common-mode sense resistors in parallel. The -3 dB bandwidth is 0.6 to 0.8 MHz with 2 pF loads (``make datasheet``, every block extracted), so the 22.5 kHz carrier of the bridge sits well inside the band. Each output should see no more than 2 pF. The amplifier needs no clock in normal mode, and the controller's pins can stay low.

The outputs' common mode follows vdda: 0.45 V at 1.62 V and 0.55 V at 1.98 V. With servo_en low a bridge offset is amplified with the signal: the gain at 22.5 kHz falls 1 dB at 1.87 mV of DC bridge offset at tt (benches/input_range.sp, both signs).

Offset servo
------------
With servo_en high, en high and the bridge connected, fg_servo integrates outp - outn and steers a push-pull current into inp and inn, so a DC bridge offset is cancelled ahead of the pair. A PMOS pair sources its tail into the two inputs and two NMOS sinks draw part of it back out of each, so the net current into the bridge is the tail less the two sinks. -50 and +50 mV of offset leave the 22.5 kHz gain within 0.17 dB of its zero-offset value at every corner, at least 35.9 dB (ss_hot); the gain falls 1 dB at 55 mV at tt. The loop's high-pass corner is at most 399 Hz (ff_cold). The servo adds 3.2 to 3.7 nV/rtHz of noise at zero offset (6.92 nV/rtHz in all at ff_hot) and much more with 50 mV of offset (up to 24.2 nV/rtHz at ff_cold), and it settles to 1 mV of outp - outn in 2.1 to 5.6 ms from power-up or from short mode. With 50 mV of offset the vdda current is 442 uA at tt. In short and drive mode, and with en low, the servo is off and its integrator is reset. Figures from ``signoff run signoff/preamp.toml`` (servo rows), every block extracted.

Power-down
----------
en is a vddd-level input; vddd may sit up to 0.36 V under vdda, and en drives only NMOS gates and one inverter on vdda. With en low, a series switch opens the iref pin, the tail's gate is pulled to vdda, the loads' gate vbn and the sense node are pulled to vss, and the vcm_ref divider is cut from vdda, so the tail, the error amplifier, the loads and the divider draw nothing. Two small NMOS hold the outputs at vss, and vbn is let down over about 2 us, so an en pulse moves neither output below vss by more than 5.5 mV nor above vdda (en_pulse row, 1 us low, five corners). The chip's reference should be off too. The standby current is at most 151 nA (ff_hot) and 1.55 nA at tt, from the standby row of ``signoff run signoff/preamp.toml`` at the five corners, every block extracted. These rows, wakeup, en_pulse and psrr_filtered are the project's own, beyond the specification, and are not in the table of the specification's rows below. The start-up timer restarts only with en: after a vdda dip to 0.8 V for 20 us with en held high, the common mode returns within 10 mV in 124 us at tt and 139 us at ss_cold, so en should be pulsed after a brown-out.

When en rises, a start-up timer (a 0.98 pF capacitor charged at about 30 nA) holds the vcm_ref filter's resistor shorted for 14 to 29 us (wakeup bench with the schematic core at tt, ss_cold and ff_hot), so the filter's 4.3 pF follows the divider at once; the outputs' common mode then settles within 10 mV in at most 22.3 us (ss_cold; wakeup row of the same run at the five corners). The same timer runs at power-up when en is already high.

The vcm_ref filter (9.6 MOhm and 4.3 pF at tt, a 3.9 kHz pole at tt and 5.2 kHz at ff_cold from an .ac run of the filter alone) keeps supply ripple at the carrier off the reference, so the differential PSRR at 22.5 kHz reads 93.1 dB on the worst of 40 mismatch samples, every block extracted (psrr_filtered row of the same run); at DC the common mode still follows vdda.

Test modes
----------
A tester shifts an 8-bit command into test_data, MSB first, on rising edges of test_clk with test_load low. One more rising edge of test_clk with test_load high applies it. The command applies only if exactly 8 bits came in since the last apply or reset and its upper four bits are the key 1010; anything else returns to normal mode with the mux off. Outputs change on the applying clock edge.

.. list-table:: Commands
   :header-rows: 1

   * - Bits
     - Field
     - Values
   * - 7:4
     - key
     - 1010
   * - 3:2
     - input mode
     - 00 normal, 01 inputs shorted to vtref, 10 drive (test_in to inp, vtref to inn), 11 normal
   * - 1:0
     - mux
     - 00 off, 01 outp to test_out, 10 outn to test_out, 11 off

vtref is the midpoint of the bridge outputs through two 10 kOhm resistors, so in short and drive mode the inputs stay at the bridge's common mode. The mux is set apart from the input mode, so the normal path can be read at test_out as well.

A production test goes as follows (this is what ``make testmode`` runs):

#. Pulse rst_n low.
#. Send 1010_0101 (short, outp), read test_out, then 1010_0110 (short, outn) and read it again. The difference is the output offset.
#. Send 1010_1001 (drive, outp). Ramp the DC level of test_in slowly around the bridge common mode and stop where outp - outn crosses zero. That level, less the common mode, is the input offset.
#. Apply a small tone (0.2 mV) on that level and read test_out. Send 1010_1010 (drive, outn) and read again.
#. Each reading is about half of the differential gain, slightly lowered by the pad's 10 pF. The two readings combine as a complex difference into the differential gain.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdda, vddd
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - bridge
     - 2 kOhm arms, 1.2 V excitation, 0.6 V common mode
   * - field scale
     - 0.85 Vrms of bridge output for 1 T
   * - bias reference
     - 10 uA
   * - loads
     - 2 pF on each output, 10 pF on test_out
   * - test_clk
     - up to 10 MHz

Electrical characteristics
--------------------------
Every row of the specification is listed below with its limit and its worst figure over the five corners (tt at 1.8 V and 27 C, ss at 1.62 V and -40 or 85 C, ff at 1.98 V and -40 or 85 C, with resistors and capacitors at their matching corners). The netlist column says what was simulated: every block extracted, the extracted core alone, the core built from its schematic subcells with the other blocks extracted (the common-mode loop is opened inside it), the model, the RTL or the routed controller. The table is generated by ``make datasheet`` from the last ``signoff run`` of signoff/preamp.toml and signoff/preamp_core.toml.

.. include:: datasheet_figures.rst

The startup row is timed from 90% of a 10 us ramp of both supplies (benches/chain.sp); a faster ramp takes longer.

The noise-equivalent field follows from the amplifier's and the bridge's noise over a 6 kHz band around the carrier. The model gives 0.70 uT over 19.5 to 25.5 kHz at tt (``make model``, and the model_nemi row above), of which the bridge's own 5.76 nV/rtHz takes the larger share.

A production test through the controller at tt (``make testmode``, every block extracted, no mismatch) read:

.. list-table::
   :header-rows: 1

   * - Step
     - Reading
   * - inputs shorted, outp minus outn at test_out
     - 0.004 mV (a symmetric layout without mismatch)
   * - drive-mode null of test_in against the bridge common mode
     - -0.0005 mV
   * - outp channel, test_out over test_in
     - 33.253 dB, normal path 33.257 dB, -0.051 %
   * - outn channel, test_out over test_in
     - 33.246 dB, normal path 33.252 dB, -0.068 %

Typical curves
--------------

.. image:: datasheet_gain.png
   :alt: differential gain against frequency at the five corners

Differential gain of the whole chain against frequency, every block extracted, from ``make datasheet``.

.. image:: datasheet_noise.png
   :alt: input-referred noise spectrum with device shares

Input-referred noise with the share of each device group, bridge resistors noiseless, every block from its schematic so that the devices can be named. The pair and the loads share the thermal floor, and their flicker noise meets it near 20 kHz.

.. image:: datasheet_offset.png
   :alt: offset histogram of the mismatch run

Input-referred offset of the 40 fixed-seed mismatch samples at tt, every block extracted.

.. image:: datasheet_servo.png

Gain at 22.5 kHz against DC bridge offset at the five corners, servo off and on, every block extracted, from ``make datasheet`` (benches/servo_sweep.sp).

.. image:: datasheet_cmloop.png
   :alt: common-mode loop gain and phase

Common-mode loop gain at tt and at the corner of least phase margin, with the 10 pF pad on the output that gives the least margin.
