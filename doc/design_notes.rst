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
