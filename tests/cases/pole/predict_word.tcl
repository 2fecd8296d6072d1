# Synthetic prediction for tests/test_pole_check.py: a word where tt's pole frequency belongs
corners {tt {pole_frequency fast q 7.5} ss_cold {pole_frequency 16000.0 q 9.4}}
