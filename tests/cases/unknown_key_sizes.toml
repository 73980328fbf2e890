# A sizes file with a key that no cell reads
kit = "sky130"

[sink]
w = 4.0
l = 1.0
units = 4
fingers = 8

[fold]
w = 8.0
l = 1.0
units = 8

[rdeg]
ohms = 4000.0
units = 4
w = 2.85
