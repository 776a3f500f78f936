chosen = "stacked"

[sizes]
input_width = 8.0
input_length = 0.15
input_fingers = 4
tail_width = 4.0
tail_fingers = 4
reset_width = 2.0
inner_reset_width = 1.0
inner_equalizer_width = 0.0
outer_equalizer_width = 0.0
node_cap = 20.0
latch_tail_width = 2.0
latch_p_width = 1.0
latch_n_width = 1.0
latch_n_length = 0.15
latch_reset_width = 0.84
buffer_n_width = 1.0
buffer_p_width = 2.0
nand_n_width = 2.0
nand_p_width = 2.0
output_n_width = 2.0
output_p_width = 4.0
clock_first_n_width = 1.0
clock_first_p_width = 2.0
clock_second_n_width = 3.0
clock_second_p_width = 6.0
unit_cap = 0.15
unit_plate_cap = 0.05
switch_width = 0.42
switch_length = 0.15
wiring_cap = 2.0
load_cap = 25.0
stacked_width = 0.0
plate_reset = "none"
gate_oxide = 4.1
