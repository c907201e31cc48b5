# first-gauge

first-gauge is a low-noise preamplifier for the 2 kOhm piezoresistive Wheatstone bridge of a two-axis MEMS compass, on SKY130. It is a single-stage, open-loop, fully differential PMOS pair (pfet_01v8_lvt) on long nfet_01v8 loads, with a continuous-time common-mode loop that holds the outputs at vdda x 5/18 (0.5 V at 1.8 V). The pair is sized so that its own thermal noise, and not a second stage, sets the noise, as in Low noise CMOS amplifier for a piezoresistive magnetic field sensor, Section III. Input switches and an output mux give production test access through one test-input pad and one test-output pad.

The whole chain exists as transistors and is judged at every corner on the schematic. The layout, the Python model and the test controller are not built yet (see Status).

## Block diagram

```
             +------------- fg_inswitch ----------------+      +---------------- fg_core ------------------+
bridge_p ----| S_bp ---+                                |      | fg_bias: 10 uA iref -> vbp (PMOS diode)    |
test_in  ----| S_dp ---+--> inp ------------------------|----->| fg_amp : M1/M2 lvt pair, M5 tail 280 uA    |--> outp --+-- 2 pF
             | S_sp, S_sn: inp, inn to vtref (short)    |      |          M3/M4 loads, Miller caps to vbn   |--> outn --+-- 2 pF
bridge_n ----| S_bn ---+--> inn ------------------------|----->| fg_cmfb: Rs//Cs sense, vcm_ref divider,    |           |
             | S_tn: vtref to inn (drive)               |      |          error amplifier -> vbn            |           |
             | vtref: midpoint of bridge_p and bridge_n |      +--------------------------------------------+           |
             +------------------------------------------+                                                               |
                  ^ sel_bridge sel_short sel_drive             outp --[TG]--+                                           |
                  | (1 kOhm bench drivers until the            outn --[TG]--+-- test_out pad (10 pF)      fg_outmux      |
                  |  controller exists)                                      ^ sel_outp sel_outn
```

## Results

Every figure below is from the schematic netlists with estimated wire loads, made by `signoff run signoff/preamp.toml` on this tree. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C). No figure yet comes from an extracted layout or from the model.

| row | limit | worst | where | tt |
|---|---|---|---|---|
| differential gain at 22.5 kHz | at least 34 dB | 38.58 dB | ff_hot | 41.22 dB |
| input-referred noise at 22.5 kHz | at most 7 nV/rtHz | 5.80 nV/rtHz | ff_hot | 5.17 nV/rtHz |
| offset, mean and 3 sigma of 40 samples | within 6 mV | 0.33 mV | tt | 0.33 mV |
| gain on every mismatch sample, 1.62 V, -40 C | at least 34 dB | 41.50 dB | ss_cold, 40 samples | |
| output common mode minus 0.5 V, every sample | within 100 mV | -61.7 mV | ss_cold, 40 samples | |
| common-mode loop phase margin (2 pF, pad on outp, pad on outn) | at least 55 deg | 76.6 deg | ff_hot, pad | 79.6 deg |
| gain through the test pads against the normal path | within 2 % | -0.46 % | ss_hot, outn | -0.30 % |
| supply current, normal mode | at most 450 uA | 294.5 uA | tt | 294.5 uA |
| whole chain from power-up, 50 uT tone | at least 34 dB | 38.58 dB | ff_hot | 41.22 dB |
| start-up to 10 mV of the final output common mode | at most 100 us | 14.9 us | ss_cold | 10.6 us |
| PSRR at 22.5 kHz, worst of 40 samples (stretch) | at least 70 dB | 84.4 dB | tt | 84.4 dB |

The noise bench also prints each device group's share. At ss_hot, the noise corner, the pair gives 3.60 nV/rtHz thermal and 1.01 flicker, the loads 3.50 thermal and 2.16 flicker, and the two bridge switches 1.38 (signoff run, ss_hot, schematic).

## Tools and set-up

The project needs ngspice 45, xschem, the SKY130 kit under `PDK_ROOT`, Python 3.11 with numpy and pytest, and the sign-off command `signoff`, which is installed on the machine and is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that fails stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | gain, noise and output common mode with the bridge model; `CORNER`, `VDD` and `TEMP` override tt, 1.8 V and 27 C, for example `make sim CORNER=ss_hot VDD=1.62 TEMP=85` |
| `make test` | netlists every cell from xschem and runs the tests of the measurement code |
| `make mc` | the fixed-seed mismatch run at ss_cold and 1.62 V (`VDD` overrides), printing every sample and the count that pass |
| `make signoff` | `signoff run signoff/preamp.toml` |

## Ports of the top (netlist/first_gauge.spice)

| port | kind | level, load |
|---|---|---|
| vdda, vddd, vss | supplies | 1.62 to 1.98 V, vss 0 V |
| bridge_p, bridge_n | analog in | bridge outputs, 0.6 V common mode, 1 kOhm source each |
| outp, outn | analog out | 0.5 V common mode at 1.8 V, 2 pF next stage each |
| iref | bias | 10 uA drawn out of the pin |
| test_in | analog in | test-input pad, 50 Ohm tester source |
| test_out | analog out | test-output pad, 10 pF |
| sel_bridge, sel_short, sel_drive | logic in | input mode, one-hot, vddd levels |
| sel_outp, sel_outn | logic in | mux channel, both low is off |

## Files

| folder | contents |
|---|---|
| xschem | leaf cells and fg_core, one block a file |
| netlist | the hand-written top |
| benches | one ngspice deck for each bench, the bridge model and the shared fixture; blocks/ holds block benches |
| fg | measurement code used by the benches (sine fit, zero crossing, Tian loop gain) |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review table and design notes |

## Status

`signoff/pending` lists every row and part not met or not built: the drawn core and its extracted configuration, the Python model, the test controller with its flow, the four planted faults and the datasheet. CI prints it on every run.
