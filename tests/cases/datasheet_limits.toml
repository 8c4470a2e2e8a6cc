# Datasheet test limits

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 105

[[spec]]
name = "startup_amplitude"
figure = "startup.amplitude_v"
min = 0.5
samples = 3
unit = "V"
about = "Start-up amplitude"

[[spec]]
name = "lo_frequency"
figure = "lo.freq_ghz"
min = 2.40
max = 2.48
unit = "GHz"
corners = ["tt"]
about = "Carrier at typical"

[[spec]]
name = "phase_noise"
figure = "noise.pn_1mhz_dbc"
max = -110
unit = "dBc/Hz"
about = "Phase noise at 1 MHz"

[[spec]]
name = "phase_noise_stretch"
figure = "noise.pn_1mhz_dbc"
max = -116
unit = "dBc/Hz"
stretch = true
corners = ["tt"]
about = "Phase noise stretch goal"

[[spec]]
name = "search_bench"
figure = "search.failures"
max = 0
corners = ["tt"]
about = "Failed checks of the band-search bench"
