kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15, sigvt_1fin = 0.015 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.2, cscale = 1.2, cwire = 0.15e-15, sigvt_1fin = 0.015 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.8, cscale = 0.8, cwire = 0.15e-15, sigvt_1fin = 0.015 }

[[spec]]
name = "range_high"
figure = "ring.fmax_ghz"
min = 4.8
unit = "GHz"
about = "Fastest band at the 0.50 VDD tap"

[[spec]]
name = "phase_margin"
figure = "model.pm_min_deg"
min = 55
unit = "deg"
about = "Least phase margin after trim"

[[spec]]
name = "spur"
figure = "model.spur_dbc"
max = -35
unit = "dBc"
about = "Largest spur | any window"

[[spec]]
name = "spur_stretch"
figure = "model.spur_dbc"
max = -45
unit = "dBc"
stretch = true
about = "Largest spur, stretch goal"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
about = "Supply power"

[[spec]]
name = "lock_count"
figure = "core.count_errors"
max = 0
about = "Wrong counts on transistors"

[[spec]]
name = "lock_core_frequency"
figure = "core.freq_ppm"
max = 5000
unit = "ppm"
about = "Mean DIVCLK frequency error"
