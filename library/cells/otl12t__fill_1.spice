* otl12t__fill_1: rails and wells, no devices

.subckt otl12t__fill_1 VGND VNB VPB VPWR
.ends
