* otl12t fill cells: VPWR to VGND leakage and capacitance, wells tied as in a row

* one supply for each fill, VPB on VPWR and VNB on VGND
Vfill_1 vpwr_1 0 dc {vdd} ac 1
Xfill_1 0 0 vpwr_1 vpwr_1 otl12t__fill_1
Vfill_2 vpwr_2 0 dc {vdd} ac 1
Xfill_2 0 0 vpwr_2 vpwr_2 otl12t__fill_2

.control
* DC current drawn from VPWR, in fA
op
let fill_1_leak = -i(vfill_1) * 1e15
let fill_2_leak = -i(vfill_2) * 1e15
print fill_1_leak fill_2_leak

* capacitance from the charging current at 1 MHz, in fF
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let fill_1_cap = imag(-i(vfill_1)) / omega * 1e15
let fill_2_cap = imag(-i(vfill_2)) / omega * 1e15
print fill_1_cap fill_2_cap
.endc

.end
