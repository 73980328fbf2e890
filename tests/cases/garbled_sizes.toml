# A sizes file cut off in the middle of a table
kit = "sky130"

[sink]
w = 4.0
l = 1.0
units = 4

[rdeg
ohms = 4000.0
