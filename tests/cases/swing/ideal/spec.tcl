# Written by Ammos (normalised spec) for specs/mems_mic_20k.spec at commit 325e9a1, copied from its build
chip mems_mic_20k
kit ihp-sg13g2
vdd 1.2
band {20.0 20000.0}
osr 75
loopfilter {a1 0.86083 a2 0.36285 a3 0.029519 g1 0.0016502}
split smaller
delay 0.5
scale 2.0
noise {resistor 5.6e-6 total 8e-6}
input_cm 0.6
output_cm 0.6
quantization_margin 15.0
full_scale 1.0
bandgap {vref 0.6}
