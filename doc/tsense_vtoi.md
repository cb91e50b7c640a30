# tsense_vtoi and tsense_cap datasheet

`tsense_vtoi` is the converter's charge path. A folded amplifier forces VPTAT across a scaling stack of
nfet_01v8_lvt fingers, whose gate is held by a diode-connected replica fed with a copy of IB. The stack current runs
through a follower into a self-cascode pfet mirror, which sources it onto the timing capacitor and hands a copy to a
self-cascode nfet mirror that sinks it. The latch outputs Q and QB steer the source or the sink onto CT.
`tsense_cap` is CT, one group of MIM units in a CapArray with a ring of dummy units over a met2 shield.

Every figure below comes from run 2, `.ci/run` on a clean clone of commit 06802c7, unless a test or the study is
named. Its sign-off figures are in `build/signoff/tsense/spec/values.csv` and the bench logs under
`build/signoff/tsense/spec/vtoi/`, all on the netlists that Magic extracted from the three layouts with wire
resistance.

## Design

The amplifier's input pair is a pfet_01v8_lvt Pair with its sources on a tail copy of IB and its wells on VDD. Its
gates take VPTAT and VS, the top of the stack. Its drains fold onto nfet sinks, each carrying IB, and nfet cascodes
carry the difference up to a pfet load mirror, whose output OUT drives the follower's gate. The sinks sit about
0.12 V above ground, set by a long cascode bias diode against the short, wide cascodes, so the input pair keeps its
headroom at the fast-pfet corners, where a five-transistor stage runs out of it.

The follower is an nfet_01v8_lvt whose source is VS and whose drain is CH, the diode of the charge source. The loop
holds VS at VPTAT, so the stack current is what a stack of its size passes with VPTAT across it and VG on its gate.

VG comes from the replica, a string of the same fingers with its gate on its drain, fed with a copy of IB. In weak
inversion the stack then passes the replica's current scaled by the ratio of the string lengths and by
1 − exp(−VPTAT / UT), so the charge current copies IB = VPTAT / RB and with it RB's and the PTAT core's bends. The
string lengths and the finger's inversion level are the sizing code's and the study's, below.

The charge source is a 1:1:1 pfet mirror of self-cascodes, each a long device under a short wide cascode on the same
gate, with its diode on CH. One output is the charge source SRC, the other feeds the diode of a 1:1 nfet mirror of
the same kind, whose output SNK is the discharge sink. A single long device changed its current by 2 % (pfet) and
8 % (nfet) as its drain moved from 0.25 to 0.7 V, whatever its length; the self-cascode holds the change to 0.5 %.

Four switches steer the two currents. With Q low, SRC feeds CT and SNK draws from VDD. With Q high, SNK discharges CT
and SRC dumps to ground. Both currents run in every state, so the mirrors never leave saturation and CT sees no
charge from a collapsed source. The switches are off in one state or the other, so they are pfet_01v8_lvt and
nfet_01v8_lvt of 1 um length, as the leakage rule allows. Regular-threshold switches would drop 0.2 to 0.3 V at
20 nA with a 1.0 V gate drive, which takes the charge source's headroom.

## Ports

| Port | Cell | Direction | Function |
|---|---|---|---|
| VDD | tsense_vtoi | supply | 1.0 V, the pfet sources and wells |
| VSS | tsense_vtoi | ground | nfet sources, the substrate and the p-tap rings |
| VPTAT | tsense_vtoi | input | the PTAT voltage, to a pfet gate only |
| PBIAS | tsense_vtoi | input | tsense_ptat's mirror gate; each copy of IB is a finger of that mirror's unit |
| CT | tsense_vtoi | output | the charge and discharge currents, to CT's top plate |
| Q, QB | tsense_vtoi | input | latch outputs; Q low charges CT, Q high discharges it |
| TOP | tsense_cap | terminal | CT's top plates |
| BOTTOM | tsense_cap | terminal | CT's bottom plates, tied to ground in the converter |
| SHIELD | tsense_cap | terminal | the met2 shield and the dummy units, tied to ground |

## Sizes

`fiemo build tsense` sizes both cells on every build, after tsense_ptat, from `designs/tsense/targets.toml` (charge
current 20 nA, amplifier tail 25 nA and CT 800 fF at tt, 27 °C) and writes them into `build/tsense/sizes.toml`.
The sizes of run 2 follow.

| Device | Model | W × L, um | Fingers |
|---|---|---|---|
| copies of IB: tail, sink bias, cascode bias, replica | pfet_01v8_lvt | 2 × 8 | 2, 2, 1, 2 |
| input pair | pfet_01v8_lvt | 1 × 4 | 2 each |
| sinks and their diode | nfet_01v8_lvt | 1 × 8 | 2 each |
| folding cascodes | nfet_01v8_lvt | 2 × 1 | 2 each |
| cascode bias diode | nfet_01v8_lvt | 0.42 × 10 | 1 |
| load mirror | pfet_01v8_lvt | 2 × 8 | 1 each |
| follower | nfet_01v8_lvt | 2 × 1 | 1 |
| scaling stack | nfet_01v8_lvt | 2 × 2 | 9 in series |
| replica | nfet_01v8_lvt | 2 × 2 | 8 in series |
| charge source, long devices and cascodes | pfet_01v8_lvt | 1 × 16 and 4 × 2 | 1 each of 3 |
| discharge sink, long devices and cascodes | nfet_01v8_lvt | 0.5 × 16 and 4 × 2 | 1 each of 2 |
| switches | pfet_01v8_lvt, nfet_01v8_lvt | 1 × 1 | 2 of each |
| CT | cap_mim_m3_1 | 4.13 × 4.13 | 20 in 4 rows of 5, 22 dummy units |

## Sizing

The sizing code (`designs/tsense/vtoi.py`) takes VPTAT and IB as tsense_ptat's sizing predicts them, 71.68 mV and
25.12 nA. It fits the EKV model to one ngspice sweep of a diode-connected stack finger at tt, 27 °C (threshold
450.3 mV, slope factor 1.240, specific current 476.9 nA for the 2/2 um finger) and treats a string of N fingers as
one device N times as long. The replica's current then fixes its pinch-off voltage, and the stack's current follows
from the forward and reverse terms with VPTAT across it. Of all strings of up to 12 fingers it takes the pair whose
current comes nearest the target, and of equal currents the one with fewer fingers.

| Figure at tt, 27 °C | Sizing code | Extracted, run 2 |
|---|---|---|
| replica inversion coefficient | 0.421 | |
| VG, mV | 444.5 | 446.8 |
| VG less the finger's threshold, mV | −5.8 | |
| charge current, nA | 20.09 | 20.91 |

`tests/test_vtoi.py::test_sizing_agrees_with_the_schematic_operating_point` runs the cell bench on the schematics of
all three cells and holds the charge current to the sizing code within 15 %. The bias copies are fingers of
tsense_ptat's mirror unit, IB / 2 each, so the tail of 2 fingers carries IB.

CT is sized for the capacitance at the charge path's node. The kit's cap_mim_m3_1 model, read from the kit's files,
gives 2.0 fF/um² over the side plus 0.15 um, with no edge term. The array's met4 straps over its met3 tracks and the
switches' drains add 9.3 % to the units. That share was measured by `fiemo check tsense` on the working tree just
before commit f81304e, when the units were still sized for 800 fF: the extracted cells gave 873.7 fF for 799.2 fF
of units. The units are therefore sized for 731.9 fF. The code takes the unit count and grid side within 2 % of that whose drawn array has
the least area.

## Study of the stack's inversion level

`study/vtoi_overdrive.py` (run by `make study`; its report `study/vtoi_overdrive.txt` was made on commit
06802c7 and gives the table below) keeps every other size of the
cell, changes the stack's finger from weak to strong inversion, takes the string lengths from the sizing code for
the same 20 nA, and runs the cell bench through `signoff sim` on the extracted tsense_ptat and tsense_cap with the
schematic of tsense_vtoi. The residual is the worst deviation of the charge current from its line through 0 and
50 °C, in steps of 5 °C, and the sign is that of the 25 °C point.

| Finger W/L, um | Strings | Inversion coefficient | VG − VT, mV | Residual tt, °C | ss, °C | ff, °C |
|---|---|---|---|---|---|---|
| 4/1 | 7/6 | 0.067 | −81 | 0.084 (−) | 0.039 (+) | 0.274 (−) |
| 2/2 | 9/8 | 0.42 | −6 | 0.031 (−) | 0.102 (+) | 0.215 (−) |
| 1/4 | 12/12 | 2.5 | 89 | 0.122 (−) | 0.043 (+) | 0.368 (−) |
| 0.5/8 | 9/11 | 9.3 | 201 | 0.453 (−) | 0.296 (−) | 0.764 (−) |
| 0.42/20 | 5/8 | 20.5 | 302 | 0.588 (−) | 0.360 (−) | 0.971 (−) |

The 2/2 um finger, at the edge of moderate inversion, is taken. It has the smallest worst residual over the three
corners, 0.215 °C at ff, and the next weaker finger loses at ff what it gains at ss. Above moderate inversion the
stack's own bend, whose middle lies below its chord, grows with the overdrive and no corner meets the 0.3 °C row.
The ff corner is the worst at every level, because IB itself bends by −0.17 °C there (design review M1).

The signs were checked at 25 °C by hand. RB's declared coefficients (TC1 +5.14e-4 /K, TC2 +1.22e-6 /K² about
30 °C) make T / R(T) 277.12, 298.91 and 319.71 at 0, 25 and 50 °C in units of K over R(30 °C), so an exactly PTAT
VPTAT over RB has its 25 °C point 0.50 above the chord's 298.42, +0.58 °C at the chord's slope of 0.852 a degree.
This is the bend that cancels the core's own −0.58 °C in IB. The stack's weak-inversion factor 1 − exp(−VPTAT / UT)
on the bench's VPTAT at tt (68.37, 72.66 and 77.14 mV at 0, 25 and 50 °C, the 25 °C value taken on the 0.175 mV/K
slope) is 0.94524, 0.94088 and 0.93735. The 25 °C point lies 0.00042 below its chord, −0.045 %, which at the charge
current's 0.24 %/°C at 25 °C is about −0.19 °C. That is the sign the study finds for the stack's bend. The 2/2 um finger's
total at 25 °C, −0.003 °C, is smaller than this bend alone; the hand calculation checks the sign, not the size.

## Operating point

| Figure at 27 °C | tt | ss | ff |
|---|---|---|---|
| VPTAT, mV | 73.01 | 72.81 | 73.35 |
| VG, mV | 446.8 | 463.9 | 431.1 |
| charge current, nA | 20.91 | 18.62 | 24.17 |
| discharge current, nA | 20.90 | 18.62 | 24.17 |
| cell supply current while charging, nA | 198.6 | 176.9 | 229.8 |

The sf and fs corners were run at 0 and 50 °C only, where the rows below hold them. The most the cell draws in
run 2 is 242.3 nA, at ff, 50 °C. While CT charges, the cell draws seven fingers of IB / 2 for its copies of IB, IB
for the load's two folded branches, three times the charge current in the charge source and once more in the
discharge sink's dump, 202 nA at tt by that count, against the 75 nA of the plan's cell table. Halving the tail and
the sink bias to one finger each saves 37.5 nA. On the schematic of tsense_vtoi with the extracted tsense_ptat, that
moved the residual at ff from 0.216 to 0.230 °C and the forced-voltage error at fs, 50 °C from −1.19 to −1.55 mV, so
the full tail is kept until the converter's supply rows are measured.

## Sign-off rows

The rows are the project's own, in `signoff/tsense.toml`, beside the locked table. The bench is
`benches/tsense/vtoi.sp`. It instantiates the extracted tsense_ptat, tsense_vtoi and tsense_cap together, holds CT
at 0.45 V through a voltage source, and prints its figures at the run's temperature. The residual comes from a sweep
of 0 to 50 °C in steps of 5 °C inside each run. CT is read from the admittance at the charge path's node at 1 kHz
with Q low, so it holds the array, its wiring and the switches' drains.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| vtoi_charge, nA at 27 °C | 14 to 26 | 20.91 | | | | |
| vtoi_residual, °C | at most 0.3 | 0.031 | 0.101 | 0.216 | | |
| vtoi_force_error, mV at 0 °C | −2 to 2 | −0.22 | 0.10 | −0.53 | 0.14 | −0.60 |
| vtoi_force_error, mV at 50 °C | −2 to 2 | −0.62 | −0.30 | −0.98 | −0.28 | −1.19 |
| vtoi_headroom, mV at 0 °C | at least 100 | 120.6 | 125.4 | 116.3 | 117.5 | 123.0 |
| vtoi_headroom, mV at 50 °C | at least 100 | 141.0 | 146.7 | 136.3 | 138.5 | 143.4 |
| vtoi_mismatch, % at 0 °C | −5 to 5 | 0.026 | 0.008 | 0.033 | −0.091 | 0.114 |
| vtoi_mismatch, % at 50 °C | −5 to 5 | 0.026 | 0.024 | 0.013 | −0.060 | 0.083 |
| vtoi_vct_change, % at 0 °C | −1 to 1 | −0.24 | −0.16 | −0.34 | −0.13 | −0.38 |
| vtoi_vct_change, % at 50 °C | −1 to 1 | −0.35 | −0.25 | −0.46 | −0.22 | −0.50 |
| cap_ct, fF at 27 °C | 720 to 880 | 804.6 | | | | |

The headroom row takes the least drain-source voltage of the tail, the four copies of IB, the input pair, the sinks,
the folding cascodes, the load's output, both devices of each self-cascode output and the follower, at VCT of
0.45 V. The least is always a sink. The residual at the two skew corners, outside the row, is 0.110 °C at sf and
0.554 °C at fs. The mismatch is systematic only; no mismatch samples were run.

## Planted faults

| Fault | Patch | Caught by | Run 2 |
|---|---|---|---|
| vtoi_wide | the scaling stack made four times wider than its replica in the sizing code | row vtoi_charge | 100.97 nA at tt, 27 °C |
| cap_open | the lowest row of every CapArray left off the top-plate strap | lvs of tsense_cap | 6 capacitors in the layout against 1 in the schematic, parallel ones merged |

## Layout

Each transistor group is a cell of its own with its ring. The cells are packed in three columns, each with a met3
track for every net that it holds, run over its cells, and met4 jumpers join a net's tracks across columns. The
ports are labelled on met3. CT's cell is the CapArray with its ports labelled on the top plates' strap, the bottom
plates' strap and the shield.

| Cell | W × H, um | um² |
|---|---|---|
| tsense_vtoi_bias, copies of IB | 80.7 × 9.6 | 775 |
| tsense_vtoi_source, charge source long devices | 86.1 × 7.9 | 681 |
| tsense_vtoi_sink, sinks | 71.7 × 7.8 | 559 |
| tsense_vtoi_discharge, discharge sink long devices | 69.0 × 6.4 | 444 |
| tsense_vtoi_stack, stack and replica | 47.9 × 8.1 | 390 |
| tsense_vtoi_load | 37.8 × 8.3 | 312 |
| tsense_vtoi_input | 29.7 × 7.9 | 235 |
| tsense_vtoi_source_cascode | 17.1 × 12.3 | 211 |
| tsense_vtoi_cascode_bias | 34.7 × 5.8 | 200 |
| tsense_vtoi_discharge_cascode | 14.3 × 10.9 | 155 |
| tsense_vtoi_cascode | 12.6 × 8.8 | 111 |
| tsense_vtoi_charge, pfet switches | 9.3 × 7.9 | 73 |
| tsense_vtoi_discharge_switch, nfet switches | 9.2 × 7.8 | 71 |
| tsense_vtoi_follower | 7.8 × 7.5 | 58 |
| tsense_vtoi, bounding box | 166.2 × 34.1 | 5,662 |
| tsense_cap, bounding box | 40.8 × 42.5 | 1,734 |

## Limits

- The V-to-I cell is 5,662 um² against the plan's 2,000 um² of drawn cells. With tsense_ptat and tsense_cap the three
  cells take 13,632 um² of the 20,000 um² area row, which leaves 6,368 um² for the comparators, references, latch
  and top-level routing. The long devices and their dummies of the same length set the width of four cells.
- The residual at ff, 0.216 °C, is the closest row to its limit. IB's own bend at ff is most of it.
- The 1:1 load, the 1:1:1 charge source and the 1:1 discharge sink have one finger a device, so their rows are
  interdigitated, not common-centroid, and a gradient across them adds to the source-sink mismatch.
- No mismatch samples were run, and the bench runs at 1.0 V only.
- CT moves with the capacitor corners, 921 fF at ss and 701 fF at ff, by design.
