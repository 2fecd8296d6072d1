# Sizing without detector ranges
sizes {ibias 2e-6}
