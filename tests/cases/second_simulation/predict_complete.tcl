# Synthetic prediction for tests/test_second_simulation.py: every corner, ff_hot the fastest
corners {tt {pole_frequency 15316.7} ss_cold {pole_frequency 9683.0} ss_hot {pole_frequency 12805.6} ff_cold {pole_frequency 19471.2} ff_hot {pole_frequency 25505.0} sf {pole_frequency 15308.8} fs {pole_frequency 15324.1}}
