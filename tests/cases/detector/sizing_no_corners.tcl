# Detector entry without its corners
detector {criterion {largest differential output at which each detector pair keeps 0.8 of its incremental gm at rest}}
