* otl12t__buf_2: two static CMOS inverters, the second of two fingers

.subckt otl12t__buf_2 A VGND VNB VPB VPWR Y
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN2 Y AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 Y AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP3 Y AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
