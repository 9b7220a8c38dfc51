* an inverter written with scaled units and hash-marked inner nodes, as the kit's own netlists are
.subckt scaled_inv A VGND VNB VPB VPWR Y
X0 Y A a_1_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1_1# A VGND VNB sky130_fd_pr__nfet_01v8 w=6.5e+05u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends scaled_inv
