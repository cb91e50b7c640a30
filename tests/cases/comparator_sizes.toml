# Copied from the [cmp_hi] and [cmp_lo] tables of build/tsense/sizes.toml, which fiemo build tsense writes.
[cmp_hi]

[cmp_hi.targets]
tail_nA = 18.75
decision_nA = 37.5
hysteresis_mV = 25.0
lead_mV = 9.5

[cmp_hi.bias]
dev = "pfet_01v8_lvt"
w = 2.0
l = 8.0
series = 2
fingers = 3

[cmp_hi.input]
dev = "nfet_01v8_lvt"
w = 1.0
l = 1.0
ramp = 4
reference = 3

[cmp_hi.decision]
dev = "nfet_01v8"
w = 0.42
l = 0.35
other = 2

[cmp_hi.buffer]
dev = "pfet_01v8_lvt"
w = 0.42
l = 1.0
copies = 4

[cmp_hi.inverter]
ndev = "nfet_01v8"
pdev = "pfet_01v8"
w = 0.42
l = 0.15

[cmp_hi.predicted]
tail_nA = 18.843
decision_nA = 37.686
hysteresis_mV = 24.679
lead_mV = 10.243
trip_mV = -10.243
input_n = 1.3765
input_vgs_mV = 310.01

[cmp_hi.sink]
dev = "nfet_01v8_lvt"
w = 1.0
l = 8.0

[cmp_hi.load]
dev = "pfet_01v8_lvt"
w = 0.42
l = 1.0
copies = 2

[cmp_lo]

[cmp_lo.targets]
tail_nA = 62.5
hysteresis_mV = 25.0
lead_mV = 10.0

[cmp_lo.bias]
dev = "pfet_01v8_lvt"
w = 2.0
l = 8.0
series = 1
fingers = 5

[cmp_lo.input]
dev = "pfet_01v8_lvt"
w = 0.5
l = 2.0
ramp = 6
reference = 5

[cmp_lo.decision]
dev = "nfet_01v8_lvt"
w = 0.42
l = 1.0
other = 2

[cmp_lo.buffer]
dev = "pfet_01v8_lvt"
w = 0.42
l = 1.0
copies = 4

[cmp_lo.inverter]
ndev = "nfet_01v8"
pdev = "pfet_01v8"
w = 0.42
l = 0.15

[cmp_lo.predicted]
tail_nA = 62.81
decision_nA = 62.81
hysteresis_mV = 37.849
lead_mV = 9.956
trip_mV = 9.956
input_n = 2.1111
input_vgs_mV = 342.61
