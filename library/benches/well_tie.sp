* otl12t__tap_1 well ties under a 1 uA load at each well pin

Vpwr vpwr 0 {vdd}
Xtap 0 vnb vpb vpwr otl12t__tap_1

* 1 uA drawn out of VPB, 1 uA pushed into VNB
Ivpb vpb 0 1u
Ivnb vpwr vnb 1u

.tran 0.1n 10n 0 0.1n

.meas tran vpb_drop_mv FIND par('(v(vpwr) - v(vpb)) * 1000') AT=10n
.meas tran vnb_rise_mv FIND par('v(vnb) * 1000') AT=10n

.end
