* otl12t__xor2_1: MT SPL xor2
* Pass network X = B ? A : !A (the XNOR), restored by a skewed output
* inverter. B and BN drive the lvt pass gates at full swing, and the drain
* inputs ABUF and AN come from the cell's own inverters.

.subckt otl12t__xor2_1 A B VGND VNB VPB VPWR Y

* input inverters
XMBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMBP BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMAP AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMABN ABUF AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMABP ABUF AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* pass network
XMP1 ABUF B X VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMP0 AN BN X VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15

* output inverter, two nfet fingers
XMYN0 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMYN1 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMYP Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
