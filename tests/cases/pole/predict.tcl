# Synthetic prediction for tests/test_pole_check.py: tt, ss_cold and ff_hot apart
f0 19395.9
corners {tt {pole_frequency 20000.0 q 7.5} ss_cold {pole_frequency 16000.0 q 9.4} ff_hot {pole_frequency 25000.0 q 6.3}}
swing {tt {peak 0.217}}
