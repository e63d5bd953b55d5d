* otl12t__fill_2: rails and wells, no devices

.subckt otl12t__fill_2 VGND VNB VPB VPWR
.ends
