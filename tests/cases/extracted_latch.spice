* latch_small, a short netlist in the form Magic extracts, with an nfet and a pfet diffusion on each output
.subckt latch_small out_a out_b supply_a supply_b vdd vss
X0 out_a out_b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 supply_b out_a out_b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 out_a out_b supply_a vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.58 ps=4.58 w=2 l=0.15
X3 vss out_a out_b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 out_a out_b 1.2f
Cw1 out_a vdd 0.8f
Cw2 out_a vss 1.4f
Cw3 out_b vdd 0.9f
Cw4 out_b vss 1.2f
Cw5 supply_a vdd 0.3f
.ends latch_small
