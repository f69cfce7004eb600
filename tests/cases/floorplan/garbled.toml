[box]
width = 100.0
height = = 60.0
