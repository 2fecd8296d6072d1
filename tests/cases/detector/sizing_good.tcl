# Detector ranges of two corners
detector {criterion {largest differential output at which each detector pair keeps 0.8 of its incremental gm at rest} corners {tt 0.331 ss_cold 0.313}}
