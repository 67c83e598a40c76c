# Allocation input with fs given as a string

[clock]
fs = "10.24 MHz"

[band]
bandwidth = 40e3
low_edge = 100.0

# Values printed by `python3 model/loop.py` (coarse then fine grid search of k2 and k3
# for the best worst-case SQNR over rho 0.72 to 1.34 and the delay spread, 2^15 clocks).
# That run gave a worst SQNR of 83.6 dB at rho = 0.72, delay 0.083 T.
[loop]
k1 = 1.0
k2 = 1.65
k3 = 0.225
tau1 = 4.35615
tau2 = 2.7552
input_ratio = 1.0
dac2_ratio = 0.344341
zero_ratio = 0.05444

[signal]
full_scale = 0.8

[environment]
temperature = 85.0

# Rms budgets referred to the modulator input over the band. The stage-2 line is shared
# between its resistors (stage2_resistor_share of its power) and OTA2.
[noise]
stage1_resistors = 12e-6
stage2 = 3e-6
stage2_resistor_share = 0.5
ota1 = 10e-6

[input]
source_resistance = 1000.0
# switch resistances at tt, from the block benches (input gate at 0.4 V, DAC
# switches as the mean of the VREF and VSS switches)
switch_resistance = 3.7
dac1_switch_resistance = 25.0
dac2_switch_resistance = 160.0
ota1_input_capacitance = 5e-12

[ota1]
crossover = 1.5

# The floor covers parasitics and comparator kickback. The stage-2 delay limit (in clock
# periods) bounds the distributed RC of the narrow stage-2 resistors.
[capacitor]
floor = 0.5e-12
stage2_delay = 0.02

# sky130_fd_pr__res_high_po at typical, widths and lengths in um
[resistor]
sheet = 325.0
head = 345.8312
width_correction = -0.001
body_mismatch = 2.060e-2
head_mismatch = 6.300e-2
matched_width = 4.0
matched_units = 4
drawn_widths = [0.35, 0.69, 1.41, 2.85, 5.73]
ratio_budget = 0.25e-2
stage2_width = 0.35
# poly over field oxide, F/um^2 (kit: 1.06e-4 pF/um^2)
field_capacitance = 1.06e-16
