* otl12t__fill_2: VPWR to VGND leakage and capacitance, wells tied as in a row

* VPB on VPWR and VNB on VGND
Vpwr vpwr 0 dc {vdd} ac 1
Xfill 0 0 vpwr vpwr otl12t__fill_2

.control
* DC current drawn from VPWR, in fA
op
let leakage = -i(vpwr) * 1e15
print leakage

* capacitance from the charging current at 1 MHz, in fF
ac lin 1 1meg 1meg
let capacitance = imag(-i(vpwr)) / (2 * pi * real(frequency)) * 1e15
print capacitance
.endc

.end
