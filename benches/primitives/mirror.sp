* mirror output currents against their ratios, each output held at its reference's drain voltage

.param iref = 20n

vsupply vdd 0 {vdd}

* mirror_pfet, 1:1:4, source and well at the supply
ipref pin 0 {iref}
ep1 px1 0 pin 0 1
ep2 px2 0 pin 0 1
vp1 po1 px1 0
vp2 po2 px2 0
xp pin po1 po2 vdd vdd mirror_pfet

* mirror_nfet, 1:1:1, source and body at ground
inref vdd nin {iref}
en1 nx1 0 nin 0 1
en2 nx2 0 nin 0 1
vn1 nx1 no1 0
vn2 nx2 no2 0
xn nin no1 no2 0 0 mirror_nfet

* mirror_nfet_rows, 1:1:4 in two rows
irref vdd rin {iref}
er1 rx1 0 rin 0 1
er2 rx2 0 rin 0 1
vr1 rx1 ro1 0
vr2 rx2 ro2 0
xr rin ro1 ro2 0 0 mirror_nfet_rows

.control
op
let iref = 20e-9
let pfet_out1_signed_pct = 100 * (i(vp1) / iref - 1)
let pfet_out2_signed_pct = 100 * (i(vp2) / (4 * iref) - 1)
let nfet_out1_signed_pct = 100 * (i(vn1) / iref - 1)
let nfet_out2_signed_pct = 100 * (i(vn2) / iref - 1)
let rows_out1_signed_pct = 100 * (i(vr1) / iref - 1)
let rows_out2_signed_pct = 100 * (i(vr2) / (4 * iref) - 1)
let pfet_out1_pct = abs(pfet_out1_signed_pct)
let pfet_out2_pct = abs(pfet_out2_signed_pct)
let nfet_out1_pct = abs(nfet_out1_signed_pct)
let nfet_out2_pct = abs(nfet_out2_signed_pct)
let rows_out1_pct = abs(rows_out1_signed_pct)
let rows_out2_pct = abs(rows_out2_signed_pct)
let pfet_in_v = v(pin)
let nfet_in_v = v(nin)
let rows_in_v = v(rin)
print pfet_out1_pct pfet_out2_pct nfet_out1_pct nfet_out2_pct rows_out1_pct rows_out2_pct
print pfet_out1_signed_pct pfet_out2_signed_pct nfet_out1_signed_pct nfet_out2_signed_pct rows_out1_signed_pct rows_out2_signed_pct
print pfet_in_v nfet_in_v rows_in_v
.endc
.end
