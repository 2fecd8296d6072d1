# Synthetic prediction for tests/test_pole_check.py: tt without its pole frequency
corners {tt {q 7.5} ss_cold {pole_frequency 16000.0 q 9.4}}
