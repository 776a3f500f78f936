.subckt wiring_track track vss
.ends
