# Normalised spec of the first chip with a delay of 1 Ts
chip mems_mic_20k
kit ihp-sg13g2
vdd 1.2
band {20.0 20000.0}
osr 75
loopfilter {a1 0.92446 a2 0.57654 a3 0.065067 g1 0.0010539}
split larger
delay 1.0
scale 2.0
noise {resistor 5.6e-6 total 8e-6}
input_cm 0.6
output_cm 0.6
quantization_margin 15.0
full_scale 1.0
bandgap {vref 0.6}
