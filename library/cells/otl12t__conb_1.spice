* otl12t__conb_1: HI and LO ties, no feedback loop
* XM1 is diode-connected and holds X near ground, so HI and LO
* settle from any initial state.

.subckt otl12t__conb_1 HI LO VGND VNB VPB VPWR
XM1 X X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 HI X VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM3 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
