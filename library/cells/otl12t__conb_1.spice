* otl12t__conb_1: HI and LO ties
* Each output is a drain, so the loads' gates never sit on a rail. The two
* gates are held by the opposite rails, so there is no internal node and no
* loop, and both outputs settle from any initial state.

.subckt otl12t__conb_1 HI LO VGND VNB VPB VPWR
XMP HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
