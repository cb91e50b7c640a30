* tsense_ref on tsense_ptat's bias and loaded by the comparators: levels, swing, their sweep over temperature, settling after a supply ramp and current

* The references have a supply source of their own, so that their current with their bias strings is read apart
* from the PTAT generator's and the comparators'. IN sits between the levels, which leaves each comparator at rest.
* Each source holds its DC value for the operating points and the temperature sweep, and ramps from 0 V in 10 us
* for the settling run.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vout iout 0 0.4
xptat vdd 0 vptat pbias iout tsense_ptat
vref vddref 0 dc {vdd} pwl(0 0 10u {vdd})
xref vddref 0 pbias refh refl tsense_ref
vcmp vddcmp 0 dc {vdd} pwl(0 0 10u {vdd})
vin in 0 dc 0.45 pwl(0 0 10u 0.45)
xhigh vddcmp 0 in refh pbias outhigh tsense_cmp_hi
xlow vddcmp 0 in refl pbias outlow tsense_cmp_lo

.control
op
let high = v(refh) * 1e3
let low = v(refl) * 1e3
let swing = high - low
let idd = -i(vref) * 1e9
echo high = $&high
echo low = $&low
echo swing = $&swing
echo idd = $&idd

* what each bias string keeps across it, against the 100 mV that a current source needs
let high_bias_vds = (v(vddref) - v(xref.gh)) * 1e3
let low_bias_vds = (v(vddref) - v(xref.gl)) * 1e3
echo high_bias_vds = $&high_bias_vds
echo low_bias_vds = $&low_bias_vds
let final_high = v(refh)
let final_low = v(refl)

* Settling is the last time point outside 1 mV of the steady level. A level that never settles reads the whole
* 0.6 ms window, past the 0.5 ms row, with no failed measure.
tran 2u 0.6m 0 2u
let out_high = abs(v(refh) - op1.final_high) gt 1e-3
let out_low = abs(v(refl) - op1.final_low) gt 1e-3
let settling_high = vecmax(time * out_high) * 1e3
let settling_low = vecmax(time * out_low) * 1e3
let settling = max(settling_high, settling_low)
echo settling_high = $&settling_high
echo settling_low = $&settling_low
echo settling = $&settling

* both levels from 0 to 50 C, which benches/tsense/reference_share.py reads for the drifts and the swing's share
dc temp 0 50 5
let point = 0
repeat 11
  let celsius = 5 * point
  let high_level = v(refh)[point]
  let low_level = v(refl)[point]
  echo level $&celsius $&high_level $&low_level
  let point = point + 1
end
.endc
.end
