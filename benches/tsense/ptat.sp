* tsense_ptat: VPTAT, IB, their temperature sweep and the start-up from a supply ramp

* on a steady supply, the copy of IB held at an nfet diode's gate voltage
vsupply vdd 0 {vdd}
vout iout 0 0.4
xptat vdd 0 vptat pbias iout tsense_ptat

* the same cell on a 10 us ramp from 0 V
vramp vddr 0 pwl(0 0 10u {vdd})
voutr ioutr 0 0.4
xramp vddr 0 vptatr pbiasr ioutr tsense_ptat

.control
op
let vptat = v(vptat) * 1e3
let ib = i(vout) * 1e9
echo vptat = $&vptat
echo ib = $&ib
let vr = v(xptat.r) * 1e3
let vg = v(xptat.g) * 1e3
let vpbias = v(pbias) * 1e3
let idd = -i(vsupply) * 1e9
echo vr = $&vr
echo vg = $&vg
echo vpbias = $&vpbias
echo idd = $&idd
let settled = 0.9 * i(vout)

* Start-up time is the first time point at which the copy reaches 90 % of its steady value. A cell that never
* starts reads the whole 0.5 ms window, with no failed measure.
tran 1u 0.5m
let late = (i(voutr) lt op1.settled) * 1
let t_start = vecmin(time + late * 0.5e-3) * 1e3
echo t_start = $&t_start

* RB's change from 0 to 50 C as the kit's model declares it, R(50) / R(0), for a 0.35 um res_high_po string
* with 40 um segments (tests/test_ptat.py holds it to fiemo.tempco)
dc temp 0 50 5
let rb_ratio = 1.025001
let cold = v(vptat)[0]
let hot = v(vptat)[10]
let slope = (hot - cold) / 50 * 1e3
let ib_ratio = i(vout)[10] / i(vout)[0]
let ib_ratio_error = 100 * (ib_ratio * rb_ratio / (hot / cold) - 1)
echo slope = $&slope
echo ib_ratio = $&ib_ratio
echo ib_ratio_error = $&ib_ratio_error
.endc
.end
