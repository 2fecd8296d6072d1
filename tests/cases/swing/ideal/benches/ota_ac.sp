* IBIAS lines of the ota_ac bench that Ammos wrote for specs/mems_mic_20k.spec at commit 325e9a1
vrb nrb 0 0.6
xrb nrb 0 0 rppd w=2e-6 l=20e-6 m=1 b=0
bib VDD IBIAS i = 2e-6 * (-i(vrb)) / 229.05e-6
