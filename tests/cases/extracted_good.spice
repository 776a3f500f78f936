* pair_small, a short netlist in the form Magic extracts, for the reader's tests
.subckt pair_small gate_a gate_b drain_a drain_b
+ source vss
X0 drain_a gate_a source vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 source gate_a drain_a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=3
+ w=1 l=0.15
X2 drain_b gate_b source vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
* a dummy whose drain diffusion Magic booked on another device
X3 vss vss drain_b vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.1 ps=1.2 w=1 l=0.15
Cw0 drain_a drain_b 0.5f
Cw1 drain_a vss 2e-15
Cw2 drain_b vss 1500a
Cw3 drain_a gate_a 0.0003p $ gate coupling
Cw4 gate_a source 1f
.ends pair_small
.end
