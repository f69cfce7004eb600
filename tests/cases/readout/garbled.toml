[run]
command = "python -m javrin.readout fit
[readout]
slope_v_per_c = -0.0041395
