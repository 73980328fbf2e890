# A sizes file whose resistor value is zero
kit = "sky130"

[sink]
w = 4.0
l = 1.0
units = 4

[fold]
w = 8.0
l = 1.0
units = 8

[rdeg]
ohms = 0.0
units = 4
w = 2.85
