# Sixteen gates in four ranks. The nand3_1 outputs mostly sit high and the
# nor2_2 outputs mostly low, so the nor2_2 gates of ranks 2 and 3 mostly see
# A = 1 with B low and hold their slow node.

[block]
name = "gates16"
about = "seven nand3_1 and nine nor2_2 in four ranks, eight primary inputs"
inputs = ["p0", "p1", "p2", "p3", "p4", "p5", "p6", "p7"]
# The most and least leaky vectors at VVG = 0 differ by corner: 01001000
# (tt, ss) and 11101010 (ff) leak most, 10111111 (tt), 10011101 (ss) and
# 00100100 (ff) least. 10111111 and 11101010 put four and five nor2_2 gates
# at A = 1 with B low.
sample = ["01001000", "11101010", "10111111", "10011101", "00100100", "11111111", "00000000"]

[[instance]]
name = "u1"
cell = "sky130_fd_sc_hd__nand3_1"
pins = { A = "p0", B = "p1", C = "p2", Y = "n1" }

[[instance]]
name = "u2"
cell = "sky130_fd_sc_hd__nand3_1"
pins = { A = "p3", B = "p4", C = "p5", Y = "n2" }

[[instance]]
name = "u3"
cell = "sky130_fd_sc_hd__nor2_2"
pins = { A = "p6", B = "p7", Y = "n3" }

[[instance]]
name = "u4"
cell = "sky130_fd_sc_hd__nor2_2"
pins = { A = "p0", B = "p3", Y = "n4" }

[[instance]]
name = "u5"
cell = "sky130_fd_sc_hd__nand3_1"
pins = { A = "p1", B = "p4", C = "p6", Y = "n5" }

[[instance]]
name = "u6"
cell = "sky130_fd_sc_hd__nor2_2"
pins = { A = "p2", B = "p5", Y = "n6" }

[[instance]]
name = "u7"
cell = "sky130_fd_sc_hd__nor2_2"
pins = { A = "n1", B = "n3", Y = "n7" }

[[instance]]
name = "u8"
cell = "sky130_fd_sc_hd__nor2_2"
pins = { A = "n2", B = "n4", Y = "n8" }

[[instance]]
name = "u9"
cell = "sky130_fd_sc_hd__nand3_1"
pins = { A = "n1", B = "n2", C = "n5", Y = "n9" }

[[instance]]
name = "u10"
cell = "sky130_fd_sc_hd__nor2_2"
pins = { A = "n5", B = "n6", Y = "n10" }

[[instance]]
name = "u11"
cell = "sky130_fd_sc_hd__nand3_1"
pins = { A = "n3", B = "n4", C = "n6", Y = "n11" }

[[instance]]
name = "u12"
cell = "sky130_fd_sc_hd__nor2_2"
pins = { A = "n9", B = "n7", Y = "n12" }

[[instance]]
name = "u13"
cell = "sky130_fd_sc_hd__nor2_2"
pins = { A = "n11", B = "n8", Y = "n13" }

[[instance]]
name = "u14"
cell = "sky130_fd_sc_hd__nand3_1"
pins = { A = "n7", B = "n10", C = "n11", Y = "n14" }

[[instance]]
name = "u15"
cell = "sky130_fd_sc_hd__nor2_2"
pins = { A = "n9", B = "n10", Y = "n15" }

[[instance]]
name = "u16"
cell = "sky130_fd_sc_hd__nand3_1"
pins = { A = "n12", B = "n13", C = "n14", Y = "n16" }
