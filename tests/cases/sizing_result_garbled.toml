chosen = "stacked"
[sizes
input_width = 32
