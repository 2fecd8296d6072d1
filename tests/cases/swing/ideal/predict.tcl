# Design swing of a made-up prediction for the swing bench's tests
design_swing 0.2
