# Two gates for the runner's tests: a nand3_1 driving a nor2_2.

[block]
name = "pair"
about = "one nand3_1 driving one nor2_2, four primary inputs"
inputs = ["a", "b", "c", "d"]
sample = ["1110"]

[[instance]]
name = "u1"
cell = "sky130_fd_sc_hd__nand3_1"
pins = { A = "a", B = "b", C = "c", Y = "n1" }

[[instance]]
name = "u2"
cell = "sky130_fd_sc_hd__nor2_2"
pins = { A = "n1", B = "d", Y = "y" }
