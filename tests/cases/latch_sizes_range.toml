# The widths (um) that the layout tests of tsense_latch draw. Each device of a group takes one of latch.WIDTHS
# from the least to the greatest given here, the pfet and the nfet of each part on their own. The table today is
# the [latch] table that the sizing gave with designs/tsense/targets.toml when the range was set.
[range]
inverter_p = [0.42, 1.5]
nand_p = [0.42, 0.6]
nfet = [0.42, 0.84]

[today.latch]
ndev = "nfet_01v8"
pdev = "pfet_01v8"
l = 0.15

[today.latch.nand_x]
p = 0.42
n = 0.42

[today.latch.nand_y]
p = 0.42
n = 0.42

[today.latch.q]
p = 0.5
n = 0.42

[today.latch.qb]
p = 0.5
n = 0.42

[today.latch.out]
p = 1.0
n = 0.42
