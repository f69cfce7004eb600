# the plan's offset table at a slope of 4.05 mV/C and a design LSB of 0.49 C
allowed_mv = 5.41

[gains]
buffer_a = 0.618
buffer_b = 2.782
canceler = 3.40
driver = 2.40

[constants]
buffer_a = 390.0
buffer_b = 390.0
canceler = 390.0
driver = 390.0

[fixed]
cell_a = 0.99
cell_b = 3.42
string = 1.86
ratios = 1.29
