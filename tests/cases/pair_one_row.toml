# Written by tests/cases/pair_one_row.py: each one-row pair's parameters and its drawing's digest.

[[cell]]
name = "pair_nfet"
dev = "nfet_01v8_lvt"
w = 1
l = 4
nf = 4
pattern = "ABBA"
dummies = 1
ring = "ptap"
digest = "e4245c5e31cd2c63b030daead1fafb3014477f30da0e5c748231348e06e8c163"

[[cell]]
name = "pair_pfet"
dev = "pfet_01v8_lvt"
w = 1
l = 4
nf = 4
pattern = "ABBA"
dummies = 1
ring = "nwell"
digest = "d27e275529d4f3ee7313b2a4bde4b3dfe908e591dc45943d0e72ab9f171870b1"

[[cell]]
name = "pair_nfet_core"
dev = "nfet_01v8"
w = 0.42
l = 0.15
nf = 2
pattern = "ABBA"
dummies = 2
ring = "ptap"
digest = "f99a5845669a559253d6ee7a90913a58a1cde55a909a356f7c823704687de801"

[[cell]]
name = "pair_pfet_core"
dev = "pfet_01v8"
w = 0.42
l = 0.15
nf = 3
pattern = "ABAB"
dummies = 1
ring = "nwell"
digest = "d2e4f050af4162f1cc5f52bfe4490638913a9763d6e675f3e17dae215287ccc7"

[[cell]]
name = "pair_nfet_centroid"
dev = "nfet_01v8_lvt"
w = 2.5
l = 1
nf = 1
ratio = "1:4"
pattern = "centroid"
dummies = 1
ring = "ptap"
digest = "e48bc260c86237e6e9520e78d36a6df812894ed768fa7d19ab5256695b290b80"

[[cell]]
name = "pair_pfet_short"
dev = "pfet_01v8_lvt"
w = 0.5
l = 0.35
nf = 2
pattern = "AABB"
dummies = 1
ring = "nwell"
digest = "0b288371344a3c4f762c01a82d6a0ed497274b59dd4c2c94c680863ac208c531"

[[cell]]
name = "tsense_ptat_core"
dev = "nfet_01v8_lvt"
w = 2.0
l = 4.0
ratio = "1:10"
pattern = "centroid"
common = "gate"
ring = "ptap"
digest = "663d873668c497834b1e2e41bc936ed39dc93c42b63e71af2de99e2582b7ac39"
