* pair current mismatch, both halves biased alike

.param vgs_n = 0.55
.param vsg_p = 0.6
.param vds = 0.5

vsupply vdd 0 {vdd}

* nfet pair, common source at ground
vgn gn 0 {vgs_n}
vdan dan 0 {vds}
vdbn dbn 0 {vds}
xn dan dbn gn gn 0 0 pair_nfet

* pfet pair, common source and well at the supply
vgp gp 0 {vdd - vsg_p}
vdap dap 0 {vdd - vds}
vdbp dbp 0 {vdd - vds}
xp dap dbp gp gp vdd vdd pair_pfet

.control
op
let ian = -i(vdan)
let ibn = -i(vdbn)
let iap = i(vdap)
let ibp = i(vdbp)
let nfet_signed_pct = 200 * (ian - ibn) / (ian + ibn)
let pfet_signed_pct = 200 * (iap - ibp) / (iap + ibp)
let nfet_pct = abs(nfet_signed_pct)
let pfet_pct = abs(pfet_signed_pct)
let nfet_na = 1e9 * ian
let pfet_na = 1e9 * iap
print nfet_pct pfet_pct nfet_signed_pct pfet_signed_pct nfet_na pfet_na
.endc
.end
