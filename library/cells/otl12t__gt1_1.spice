* otl12t__gt1_1: MT SPL one-bit comparator, Y = A & !B
* Pass network X = B ? 1 : !A (the BDD with B on top), restored by a skewed
* output inverter. The 1 is VPWR passed by an lvt nfet. B and BN drive the
* pass gates at full swing, and the drain input AN comes from the cell's
* own inverter.

.subckt otl12t__gt1_1 A B VGND VNB VPB VPWR Y

* input inverters
XMBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMBP BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMAP AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* pass network
XMP1 VPWR B X VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMP0 AN BN X VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15

* output inverter, two nfet fingers
XMYN0 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMYN1 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMYP Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
