# The [latch] table of build/tsense/sizes.toml with other widths, so that each bank has rows of several widths and
# the widths of the two banks change at different devices: the NAND pfets and the inverters' nfets at 0.5 um,
# OUT's pfet at 1.2 um, and the rest at the least width.
[latch]
ndev = "nfet_01v8"
pdev = "pfet_01v8"
l = 0.15

[latch.nand_x]
p = 0.5
n = 0.42

[latch.nand_y]
p = 0.5
n = 0.42

[latch.q]
p = 0.42
n = 0.5

[latch.qb]
p = 0.42
n = 0.5

[latch.out]
p = 1.2
n = 0.5
