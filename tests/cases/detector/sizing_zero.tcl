# Detector range of zero
detector {criterion {largest differential output at which each detector pair keeps 0.8 of its incremental gm at rest} corners {tt 0.331 ss_cold 0}}
