# a small floorplan for tests/test_floorplan.py
ring = 1.0

[box]
width = 100.0
height = 60.0

[left]
cell = "cell_left"
width = 50.0
height = 60.0
x = 0.0
y = 0.0
how = "as drawn"

[right]
cell = "cell_right"
width = 51.0
height = 40.0
x = 49.0
y = 0.0
how = "smaller devices"

[array]
cell = "none"
width = 51.0
height = 21.0
x = 49.0
y = 39.0
how = "not drawn yet"
