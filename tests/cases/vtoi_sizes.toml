# Sizes of tsense_vtoi in the form that the sizing code writes to build/tsense/sizes.toml, with the counts of the
# sample that the layout was first drawn for.

[vtoi.bias]
dev = "pfet_01v8_lvt"
w = 2.0
l = 8.0
tail = 2
sink = 2
cascode = 1
replica = 2

[vtoi.input]
dev = "pfet_01v8_lvt"
w = 1.0
l = 4.0
nf = 2

[vtoi.sink]
dev = "nfet_01v8_lvt"
w = 1.0
l = 8.0
nf = 2

[vtoi.cascode]
dev = "nfet_01v8_lvt"
w = 2.0
l = 1.0
nf = 2
bias_w = 0.42
bias_l = 10.0

[vtoi.load]
dev = "pfet_01v8_lvt"
w = 2.0
l = 8.0
nf = 1

[vtoi.follower]
dev = "nfet_01v8_lvt"
w = 2.0
l = 1.0

[vtoi.stack]
dev = "nfet_01v8_lvt"
w = 2.0
l = 2.0
series = 7
replica_w = 2.0
replica_series = 6

[vtoi.source]
dev = "pfet_01v8_lvt"
w = 1.0
l = 16.0
cascode_w = 4.0
cascode_l = 2.0

[vtoi.discharge]
dev = "nfet_01v8_lvt"
w = 0.5
l = 16.0
cascode_w = 4.0
cascode_l = 2.0

[vtoi.switch]
pdev = "pfet_01v8_lvt"
ndev = "nfet_01v8_lvt"
w = 1.0
l = 1.0
