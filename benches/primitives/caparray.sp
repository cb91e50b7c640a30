* capacitor array ratios, both bottom plates of each array driven from one source and both top plates held at AC ground

vdrive bottom 0 dc 0 ac 1

* caparray, 1:1
vtop1 top1 0 dc 0
vtop2 top2 0 dc 0
xarray top1 bottom top2 bottom 0 caparray

* caparray_split, 1:3
vsplit1 split1 0 dc 0
vsplit2 split2 0 dc 0
xsplit split1 bottom split2 bottom 0 caparray_split

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c1 = abs(imag(i(vtop1))) / omega
let c2 = abs(imag(i(vtop2))) / omega
let split_c1 = abs(imag(i(vsplit1))) / omega
let split_c2 = abs(imag(i(vsplit2))) / omega
let ratio_signed_pct = 100 * (c1 / c2 - 1)
let ratio_pct = abs(ratio_signed_pct)
let split_ratio_signed_pct = 100 * (3 * split_c1 / split_c2 - 1)
let c1_ff = 1e15 * c1
let c2_ff = 1e15 * c2
let split_c1_ff = 1e15 * split_c1
let split_c2_ff = 1e15 * split_c2
print ratio_pct ratio_signed_pct c1_ff c2_ff
print split_ratio_signed_pct split_c1_ff split_c2_ff
.endc
.end
