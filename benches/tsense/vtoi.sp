* tsense_vtoi: charge and discharge currents on CT, their residual over temperature, the forced voltage and headroom

vsupply vdd 0 {vdd}
vout iout 0 0.4
xptat vdd 0 vptat pbias iout tsense_ptat

* Q low charges CT; VCT is held at the middle of the swing between the references. The cell has a supply source of
* its own, so that its current is read apart from the PTAT generator's.
vcell vddcell 0 {vdd}
vq q 0 0
vqb qb 0 {vdd}
vct ct 0 dc 0.45 ac 1
xvtoi vddcell 0 vptat pbias ct q qb tsense_vtoi
xcap ct 0 0 tsense_cap

.control
op
let charge = i(vct) * 1e9
let force_error = (v(vptat) - v(xvtoi.vs)) * 1e3
let vptat = v(vptat) * 1e3
let vgate = v(xvtoi.vg) * 1e3
let idd = -i(vcell) * 1e9
echo charge = $&charge
echo force_error = $&force_error
echo vptat = $&vptat
echo vgate = $&vgate
echo idd = $&idd

* drain-source voltage of every input and current-source device, in mV
let supply = v(vdd)
set supply = $&supply
set charge = $&charge
let vds = vector(18)
let vds[0] = supply - v(xvtoi.tail)
let vds[1] = supply - v(xvtoi.nb)
let vds[2] = supply - v(xvtoi.nc)
let vds[3] = supply - v(xvtoi.vg)
let vds[4] = v(xvtoi.tail) - v(xvtoi.f1)
let vds[5] = v(xvtoi.tail) - v(xvtoi.f2)
let vds[6] = v(xvtoi.f1)
let vds[7] = v(xvtoi.f2)
let vds[8] = v(xvtoi.o1) - v(xvtoi.f1)
let vds[9] = v(xvtoi.out) - v(xvtoi.f2)
let vds[10] = supply - v(xvtoi.out)
let vds[11] = supply - v(xvtoi.xb)
let vds[12] = v(xvtoi.xb) - v(xvtoi.src)
let vds[13] = supply - v(xvtoi.xc)
let vds[14] = v(xvtoi.xc) - v(xvtoi.dn)
let vds[15] = v(xvtoi.yb)
let vds[16] = v(xvtoi.snk) - v(xvtoi.yb)
let vds[17] = v(xvtoi.ch) - v(xvtoi.vs)
let vds_min = vecmin(vds) * 1e3
echo vds_min = $&vds_min

* the same path discharging CT
alter vq dc = $supply
alter vqb dc = 0
op
let discharge = -i(vct) * 1e9
let mismatch = 100 * ($charge - discharge) / (($charge + discharge) / 2)
echo discharge = $&discharge
echo mismatch = $&mismatch

* charge current at both ends of the VCT range
alter vq dc = 0
alter vqb dc = $supply
alter vct dc = 0.25
op
let low = i(vct)
set low = $&low
alter vct dc = 0.7
op
let high = i(vct)
let vct_change = 100 * (high / $low - 1)
echo vct_change = $&vct_change

* CT at the charge path's node, from its admittance at 1 kHz
alter vct dc = 0.45
ac lin 1 1k 1k
let ct = abs(imag(i(vct))) / (2 * pi * 1e3) * 1e15
echo ct = $&ct

* residual of the charge current from its line through 0 and 50 C, in steps of 5 C
dc temp 0 50 5
let current = i(vct)
let count = length(current)
let temps = vector(count) * 5
let slope = (current[count - 1] - current[0]) / 50
let residuals = (current - current[0] - slope * temps) / slope
let residual = vecmax(abs(residuals))
let residual_middle = residuals[5]
echo residual = $&residual
echo residual_middle = $&residual_middle
.endc
.end
