* uctox_hv__nand2_1 stand-in: linear input capacitors and an ideal gate behind 10k
.subckt uctox_hv__nand2_1 A B VGND VNB VPB VPWR Y
ca A VGND 2f
cb B VGND 1.5f
bgate gate VGND v={v(VPWR)-v(A)*v(B)/v(VPWR)}
rout gate Y 10k
.ends uctox_hv__nand2_1
