* otl12t__conb_1 start-up from both initial states

.param stop=20n

Vpwr vpwr 0 {vdd}

* flip starts in the opposite state, hold starts already tied
Xflip hi_flip lo_flip 0 0 vpwr vpwr otl12t__conb_1
Xhold hi_hold lo_hold 0 0 vpwr vpwr otl12t__conb_1

Chi_flip hi_flip 0 5f
Clo_flip lo_flip 0 5f
Chi_hold hi_hold 0 5f
Clo_hold lo_hold 0 5f

.ic v(hi_flip)=0 v(lo_flip)={vdd}
.ic v(hi_hold)={vdd} v(lo_hold)=0

* last time outside the 10% band, in ns
* A start that never leaves the band reads 0, where a WHEN measure would fail.
Bhi_flip late_hi_flip 0 V = (v(hi_flip) < 0.9*v(vpwr)) ? 1e9*time : 0
Blo_flip late_lo_flip 0 V = (v(lo_flip) > 0.1*v(vpwr)) ? 1e9*time : 0
Bhi_hold late_hi_hold 0 V = (v(hi_hold) < 0.9*v(vpwr)) ? 1e9*time : 0
Blo_hold late_lo_hold 0 V = (v(lo_hold) > 0.1*v(vpwr)) ? 1e9*time : 0

.tran 1p {stop} 0 5p

* levels at the end, as a share of vdd
.meas tran flip_hi FIND par('v(hi_flip)/v(vpwr)') AT={stop}
.meas tran flip_lo FIND par('v(lo_flip)/v(vpwr)') AT={stop}
.meas tran hold_hi FIND par('v(hi_hold)/v(vpwr)') AT={stop}
.meas tran hold_lo FIND par('v(lo_hold)/v(vpwr)') AT={stop}

* settling times
.meas tran flip_hi_settle MAX v(late_hi_flip)
.meas tran flip_lo_settle MAX v(late_lo_flip)
.meas tran hold_hi_settle MAX v(late_hi_hold)
.meas tran hold_lo_settle MAX v(late_lo_hold)

.end
