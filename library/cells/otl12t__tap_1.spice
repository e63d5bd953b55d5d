* otl12t__tap_1: well ties, n-tap to VPWR and p-tap to VGND

.subckt otl12t__tap_1 VGND VNB VPB VPWR
.ends
