[sizes]
input_width = 24.0
input_length = 0.35
input_fingers = 6
tail_width = 16.0
tail_fingers = 16
stacked_width = 6.0
stacked_length = 0.15
drain_reset_width = 1.0
inner_equalizer_width = 4.0
inner_equalizer_n_width = 8.0
reset_width = 1.0
outer_equalizer_width = 2.0
latch_tail_width = 6.0
latch_p_width = 6.0
latch_n_width = 1.0
latch_n_length = 0.15
latch_reset_width = 1.0
clock_first_n_width = 3.0
clock_first_p_width = 6.0
clock_second_n_width = 4.0
clock_second_p_width = 8.0
drive_inverter_n_width = 2.0
drive_inverter_p_width = 4.0
drive_buffer_n_width = 2.0
drive_buffer_p_width = 4.0
output_n_width = 3.0
output_p_width = 8.0
hold_n_width = 0.42
hold_p_width = 0.42
hold_length = 0.5
pulse_stages = 3
pulse_n_width = 0.42
pulse_p_width = 0.84
pulse_length = 0.3
plate_gate_n_width = 0.42
plate_gate_p_width = 0.42
plate_gate_length = 0.15
unit_cap = 0.75
unit_plate_cap = 0.45
switch_width = 0.42
switch_length = 0.15
reset_share = 0.125
wiring_cap = 2.0
bank_top_cap = 2.2
load_cap = 25.0
bank_node = "drain"
gate_oxide = 4.1
