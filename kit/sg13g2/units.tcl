# Written by Ammos' unit sweep; `make units` rebuilds it (tclsh kit/sg13g2/units/sweep.tcl)
# Resistors: corner, device, width (m), rate (Ohm/m), ends (Ohm), body rate (F/m), body ends (F),
#   with R(L) = rate L + ends and the body capacitance of one instance Cb(L) = body_rate L + body_ends,
#   half of Cb at each terminal
# cap_cmim: corner, area (F/m2), perimeter (F/m), with C(W, L) = area W L + perimeter 2 (W + L)
# Resistance from ngspice .op at 0.1 V, body capacitance from the .ac current at 10 kHz with both
#   terminals driven and the body grounded, capacitors from the .ac current at 10 kHz
# Corners (resistor and capacitor sections of the kit, temperature):
#   tt       res_typ cap_typ 27 C
#   ss_cold  res_wcs cap_wcs -40 C
#   ss_hot   res_wcs cap_wcs 85 C
#   ff_cold  res_bcs cap_bcs -40 C
#   ff_hot   res_bcs cap_bcs 85 C
#   sf       res_typ cap_typ 27 C
#   fs       res_typ cap_typ 27 C
tt       rhigh    0.5e-6  3238095732 320.0041663 9.5e-11 1.067e-16
tt       rhigh    1e-6    1478261095 160.0018985 1.4e-10 1.704e-16
tt       rhigh    2e-6    708333441.4 80.00090882 2.3e-10 2.978e-16
tt       rppd     0.5e-6  507812552.5 140.0012801 9.5e-11 1.067e-16
tt       rppd     2e-6    129224671.8 35.00016073 2.3e-10 2.978e-16
tt       cap_cmim 0.0015 4e-11
ss_cold  rhigh    0.5e-6  4709514361 372.3346913 9.5e-11 1.067e-16
ss_cold  rhigh    1e-6    2149995687 186.167077 1.4e-10 1.704e-16
ss_cold  rhigh    2e-6    1030206266 93.08347975 2.3e-10 2.978e-16
ss_cold  rppd     0.5e-6  553234435.2 148.9123981 9.5e-11 1.067e-16
ss_cold  rppd     2e-6    140783322.5 37.22792533 2.3e-10 2.978e-16
ss_cold  cap_cmim 0.001649616834 3.999071112e-11
ss_hot   rhigh    0.5e-6  3536261206 279.5771759 9.5e-11 1.067e-16
ss_hot   rhigh    1e-6    1614380116 139.7883862 1.4e-10 1.704e-16
ss_hot   rhigh    2e-6    773557138.8 69.89414897 2.3e-10 2.978e-16
ss_hot   rppd     0.5e-6  564853185.9 132.2874469 9.5e-11 1.067e-16
ss_hot   rppd     2e-6    143739983 33.07168022 2.3e-10 2.978e-16
ss_hot   cap_cmim 0.001650355621 4.000862112e-11
ff_cold  rhigh    0.5e-6  2825708617 372.33222 9.5e-11 1.067e-16
ff_cold  rhigh    1e-6    1289997412 186.1659489 1.4e-10 1.704e-16
ff_cold  rhigh    2e-6    618123759.9 93.0829392 2.3e-10 2.978e-16
ff_cold  rppd     0.5e-6  452646356.7 148.912118 9.5e-11 1.067e-16
ff_cold  rppd     2e-6    115186354.8 37.22789182 2.3e-10 2.978e-16
ff_cold  cap_cmim 0.0013496865 3.999071112e-11
ff_hot   rhigh    0.5e-6  2121756724 279.5753202 9.5e-11 1.067e-16
ff_hot   rhigh    1e-6    968628069.5 139.7875391 1.4e-10 1.704e-16
ff_hot   rhigh    2e-6    464134283.3 69.89374309 2.3e-10 2.978e-16
ff_hot   rppd     0.5e-6  462152607.2 132.2871603 9.5e-11 1.067e-16
ff_hot   rppd     2e-6    117605440.6 33.07164598 2.3e-10 2.978e-16
ff_hot   cap_cmim 0.001350290963 4.000862112e-11
sf       rhigh    0.5e-6  3238095732 320.0041663 9.5e-11 1.067e-16
sf       rhigh    1e-6    1478261095 160.0018985 1.4e-10 1.704e-16
sf       rhigh    2e-6    708333441.4 80.00090882 2.3e-10 2.978e-16
sf       rppd     0.5e-6  507812552.5 140.0012801 9.5e-11 1.067e-16
sf       rppd     2e-6    129224671.8 35.00016073 2.3e-10 2.978e-16
sf       cap_cmim 0.0015 4e-11
fs       rhigh    0.5e-6  3238095732 320.0041663 9.5e-11 1.067e-16
fs       rhigh    1e-6    1478261095 160.0018985 1.4e-10 1.704e-16
fs       rhigh    2e-6    708333441.4 80.00090882 2.3e-10 2.978e-16
fs       rppd     0.5e-6  507812552.5 140.0012801 9.5e-11 1.067e-16
fs       rppd     2e-6    129224671.8 35.00016073 2.3e-10 2.978e-16
fs       cap_cmim 0.0015 4e-11
