* a garbled capacitor line, written for the node_caps test
Cw0 A VSS two
