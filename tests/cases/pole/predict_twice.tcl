# Synthetic prediction for tests/test_pole_check.py: two corners lines
corners {tt {pole_frequency 20000.0}}
corners {tt {pole_frequency 21000.0}}
