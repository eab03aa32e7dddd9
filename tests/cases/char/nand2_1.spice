* nand2 of drive 1 with depth-sized nfets, written for the side-input characterisation test
.subckt uctox_hv__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.4332 pd=3.61 as=0.4332 ps=3.61 w=1.52 l=0.5
X1 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.4332 pd=3.61 as=0.4332 ps=3.61 w=1.52 l=0.5
X2 Y A inner VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.3135 pd=2.77 as=0.3135 ps=2.77 w=1.1 l=0.5
X3 inner B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.3135 pd=2.77 as=0.3135 ps=2.77 w=1.1 l=0.5
Cw0 A VGND 5e-17
Cw1 B VGND 5e-17
Cw2 Y VGND 2e-16
.ends uctox_hv__nand2_1
