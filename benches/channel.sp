channel: stripline loss at 8 GHz and pad capacitance

.include $ROOT/spice/channel.sp

* one line between 50 ohm ports, v(far) = S21
vsource source 0 dc 0 ac 2
rsource source near 50
xline near far line
rload far 0 50

* pad driven by a 1 A AC current
ipad 0 pin dc 0 ac 1
rleak pin 0 1e12
xpad pin pad

* 0.5 GHz steps put 1 GHz and 8 GHz on sweep points, so nothing is interpolated
.ac lin 40 0.5e9 20e9
.save v(far) v(pin)

.meas ac s21_8g find vdb(far) at=8e9
.meas ac loss_8g_db param='-s21_8g'
.meas ac vpin_1g find vm(pin) at=1e9
.meas ac pad_cap_ff param='1e15/(2*3.14159265358979*1e9*vpin_1g)'

.end
