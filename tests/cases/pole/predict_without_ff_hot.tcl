# Synthetic prediction for tests/test_pole_check.py: ff_hot left out
corners {tt {pole_frequency 20000.0 q 7.5} ss_cold {pole_frequency 16000.0 q 9.4}}
