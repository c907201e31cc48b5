# Rows for the datasheet tests: one-sided, two-sided with a statistic, pending, stretch.

kind = "models"
kit = "sky130"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 34
unit = "dB"
about = "differential gain at 22.5 kHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -6
max = 6
unit = "mV"
statistic = "3sigma"
samples = 40
about = "input-referred offset"

[[spec]]
name = "cm_phase_margin"
figure = "cmloop.pm_deg"
min = 55
unit = "deg"
about = "common-mode loop phase margin"

[[spec]]
name = "model_noise"
figure = "model.noise_error_pct"
min = -10
max = 10
unit = "%"
about = "model noise against the transistors"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 70
unit = "dB"
stretch = true
about = "differential PSRR at 22.5 kHz"
