# Kit facts of IHP SG13G2
# Values from the headroom table of OA1 at ss, 1.08 V, -40 C, in volts.
supply_tolerance  0.10
pair_vgs_max      0.40
tail_vds_min      0.10
driver_vsg_max    0.50
vth_n_min         0.35
driver_vsd_min    0.10
cascode_load_min  0.25
swing_max         0.20

# Resistor device of the resonator and loop-filter network
network_resistor  rppd
