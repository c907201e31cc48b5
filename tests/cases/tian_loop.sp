two-stage transconductance loop probed by the Tian method

* probe: a drives, b is driven
Vtian b a dc 0 ac 1
Itian 0 a dc 0 ac 0

* driven side and first stage, inverting
Ri b 0 10k
G1 m 0 b 0 0.2m
R1 m 0 10k
C1 m 0 1n
Cx b m 0

* second stage, output at the break
G2 0 a m 0 0.4m
R2 a 0 10k
C2 a 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* two coincident poles at 15.9 kHz, T0 = 4
ac dec 50 100 100meg
let tian_v = v(a)
set voltage_run = $curplot
alter @Vtian[acmag] = 0
alter @Itian[acmag] = 1
ac dec 50 100 100meg
let tian_i = i(Vtian)
let tian_v = {$voltage_run}.tian_v
wrdata cmloop_two_pole.txt tian_v tian_i

* one pole: first stage made wideband
alter C1 = 0
alter @Vtian[acmag] = 1
alter @Itian[acmag] = 0
ac dec 50 100 100meg
let tian_v = v(a)
set voltage_run = $curplot
alter @Vtian[acmag] = 0
alter @Itian[acmag] = 1
ac dec 50 100 100meg
let tian_i = i(Vtian)
let tian_v = {$voltage_run}.tian_v
wrdata cmloop_one_pole.txt tian_v tian_i

* two poles with a capacitor bridging the break, as Cgd of a driven device would
alter C1 = 1n
alter Cx = 200p
alter @Vtian[acmag] = 1
alter @Itian[acmag] = 0
ac dec 50 100 100meg
let tian_v = v(a)
set voltage_run = $curplot
alter @Vtian[acmag] = 0
alter @Itian[acmag] = 1
ac dec 50 100 100meg
let tian_i = i(Vtian)
let tian_v = {$voltage_run}.tian_v
wrdata cmloop_bridged.txt tian_v tian_i
.endc
.end
