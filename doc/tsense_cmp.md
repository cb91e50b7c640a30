# tsense_cmp_hi and tsense_cmp_lo datasheet

`tsense_cmp_hi` and `tsense_cmp_lo` turn the capacitor ramp into the latch's edges. `tsense_cmp_hi` trips as VCT
rises through RefHigh, about 0.60 V, and `tsense_cmp_lo` as VCT falls through RefLow, about 0.30 V. Each has three
stages: a preamplifier on an input Pair, a cross-coupled decision stage that sets the hysteresis, and a buffer whose
inverter drives OUTB from rail to rail. OUTB is asserted low, for the NAND latch. Every bias is a copy of tsense_ptat's
IB, taken from PBIAS.

Every figure below comes from run 5, `.ci/run` on a clean clone of commit 8925af5, unless a test or the study is
named. Its sign-off figures are in `build/signoff/tsense/spec/values.csv` and the bench logs under
`build/signoff/tsense/spec/comparator/`, all on the netlists that Magic extracted from the three layouts of
tsense_ptat and the two comparators, with wire resistance.

## Design

The active trip point of each comparator lies ahead of its reference along the ramp: below RefHigh for the rising
ramp and above RefLow for the falling one. The input device on the ramp's side has one finger more than the device on
the reference's side, so the pair balances while the ramp is still short of the reference by n UT ln((k + 1) / k).
Part of the propagation delay is then spent before the ramp reaches the reference. In weak inversion this lead grows
with absolute temperature as the ramp's slope does, so the lag it takes off is the same at every temperature and does
not bend the converter's reading.

The decision stage is two diode-connected nfets with a cross-coupled pair beside them. The cross device that holds
the untripped side down at rest is as wide as a diode, so the stage flips as soon as the two currents cross. The one
that holds the other side down once tripped is `other` times as wide, so the stage flips back only when the currents
stand that far apart the other way. The hysteresis is therefore n UT ln(other), by that form 25 mV in tsense_cmp_hi and
38 mV in tsense_cmp_lo for other = 2, and it lies wholly on the far side of the active trip.

In `tsense_cmp_hi` the nfet_01v8_lvt pair's drains are held by pfet_01v8_lvt diode loads, and pfet copies of the loads
carry twice the pair's currents into a decision stage of regular nfet_01v8 devices. Its tail is a set of nfet sinks
on the diode NB, fed by a string of two PBIAS fingers in series, which carries half a finger's current.

In `tsense_cmp_lo` the pfet_01v8_lvt pair's drains feed the decision stage directly, as its load, so the whole tail
runs through the decision stage. The stage is nfet_01v8_lvt of 1 µm length. A decision stage of pfets would have had
to be regular devices, whose 0.8 V swing made the cell too slow, or low-threshold ones, which collapsed the hysteresis
at fs, 50 °C. The pair's fingers are 0.5/2 µm, whose source-gate voltage lifts the tail far enough above the decision
stage's diodes to keep the pair out of triode at fs, 50 °C, where the pfet threshold is lowest.

The buffer takes one device on each decision node. The rest side pulls O to its rail directly. The tripped side feeds
a pfet mirror whose four-finger output pulls O to the other rail. The buffer draws current only in the tripped state,
which lasts about a tenth of the converter's period. A regular inverter drives OUTB.

Every device that is off in a static state is a regular-threshold device or a low-threshold device of at least 1 µm
length, as the architecture's leakage rule asks. `tests/test_comparator.py::test_devices_off_in_a_static_state_follow_the_leakage_rule`
holds the sizes to it.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.0 V, the pfet sources and wells |
| VSS | ground | nfet sources, the substrate and the p-tap rings |
| IN | input | VCT, to the ramp's side of the pair |
| REF | input | RefHigh for tsense_cmp_hi, RefLow for tsense_cmp_lo, to the reference's side of the pair |
| PBIAS | input | tsense_ptat's mirror gate; each copy of IB is a finger of that mirror's unit |
| OUTB | output | low once tripped, high at rest |

## Sizes

`fiemo build tsense` writes the sizes into `build/tsense/sizes.toml` on every build. Those of run 5 follow.

| Device | tsense_cmp_hi | tsense_cmp_lo |
|---|---|---|
| copies of IB from PBIAS, pfet_01v8_lvt 2/8 µm | 2 in series, into the diode NB | 5 in parallel, the tail |
| sink diode and tail, nfet_01v8_lvt 1/8 µm | 1 and 3 | none |
| input pair, ramp's side : reference's side | nfet_01v8_lvt 1/1 µm, 4 : 3 | pfet_01v8_lvt 0.5/2 µm, 6 : 5 |
| preamplifier loads, pfet_01v8_lvt 0.42/1 µm | 1 diode and 2 copies a side | none, the decision stage is the load |
| decision stage: diodes, rest holder, tripped holder | nfet_01v8 0.42/0.35 µm, 1, 1, 2 | nfet_01v8_lvt 0.42/1 µm, 1, 1, 2 |
| buffer inputs | nfet_01v8 0.42/0.35 µm, 1 a side | nfet_01v8_lvt 0.42/1 µm, 1 a side |
| buffer mirror, pfet_01v8_lvt 0.42/1 µm | 1 diode, 4 outputs | 1 diode, 4 outputs |
| inverter, nfet_01v8 and pfet_01v8 | 0.42/0.15 µm | 0.42/0.15 µm |

## Sizing

`designs/tsense/comparator.py` sizes both cells on every build, after tsense_ptat, from the tables
`[comparator.hi]` and `[comparator.lo]` of `designs/tsense/targets.toml`, and writes them into
`build/tsense/sizes.toml`. A copy of IB is a finger of tsense_ptat's mirror unit, IB / 2 = 12.56 nA, or a string of
them in series at that over the string's length. The tail is the whole number of such copies nearest its target, and
tsense_cmp_hi's load copies are the whole ratio nearest its decision-stage target. The code sweeps one input finger,
diode-connected, in ngspice at tt, 27 °C, and reads its local slope factor n at the finger's share of the tail. It
takes the finger counts k + 1 and k whose lead n UT ln((k + 1) / k) comes nearest the lead target, and the holding
device's width, in whole diodes from 2 to 6, whose n UT ln(other) comes nearest the hysteresis target.

The targets are a tail of 18.75 nA and a decision stage of 37.5 nA for tsense_cmp_hi, a tail of 62.5 nA for
tsense_cmp_lo, 25 mV of hysteresis for both, and a lead of 9.5 and 10 mV. The input fingers' slope factors at their
share of the tail are 1.377 (nfet) and 2.111 (pfet, which runs in moderate inversion at 0.5/2 µm).

| Figure at tt, 27 °C | hi, sizing code | hi, extracted | lo, sizing code | lo, extracted |
|---|---|---|---|---|
| tail, nA | 18.84 | | 62.81 | |
| decision stage, nA | 37.69 | | 62.81 | |
| hysteresis, mV | 24.68 | 19.20 | 37.85 | 31.80 |
| active trip against the reference, mV | −10.24 | −14.00 | +9.96 | +12.91 |

The extracted cells trip further ahead than the weak-inversion form says, by about 3.8 mV in tsense_cmp_hi and 3.0 mV
in tsense_cmp_lo, because the devices that hold a side down sit at other drain voltages than the diodes they copy.

`tests/test_comparator.py` holds the tail currents of the drawn schematics at tt, 27 °C to the prediction within 15 %
in an operating point, and the hysteresis on the cell bench's triangle within 40 % of the prediction, which catches a
factor of 2 either way. The weak-inversion form reads the hysteresis high, by about 45 % in tsense_cmp_hi and 30 % in
tsense_cmp_lo, because the holding device's drain sits below its diode's while it holds.

## Operating point

At rest, 100 mV short of the reference, from run 5:

| Figure | hi, tt 27 °C | hi, ss 0 °C | lo, tt 27 °C | lo, ss 0 °C |
|---|---|---|---|---|
| TAIL, mV | 220.0 | 176.2 | 745.6 | 865.2 |
| P1, mV | 751.4 | 595.5 | 8.0 | 6.7 |
| P2, mV | 624.9 | 464.8 | 439.7 | 484.4 |
| D1, mV | 4.3 | 3.1 | | |
| D2, mV | 516.5 | 574.2 | | |
| supply current at rest, nA | 69.7 | 54.3 | 64.5 | 52.4 |
| supply current tripped, nA | 112.3 | 84.4 | 124.2 | 100.1 |
| supply current over the ramp's period, nA | 73.6 | 57.2 | 69.8 | 56.4 |

At rest tsense_cmp_hi draws its half-finger bias string, the tail and the decision stage at twice the tail, and
tsense_cmp_lo its tail only, which runs through its decision stage. Once tripped each adds the buffer's mirror, at the
tripped side's decision current.

## Sign-off rows

The rows are the project's own, in `signoff/tsense.toml`, beside the locked table. The bench is
`benches/tsense/comparator.sp`. It instantiates the extracted tsense_ptat and both comparators, each comparator on a
supply source of its own, with the references as bench sources at 0.60 and 0.30 V and 5 fF on each OUTB for the
latch's input. It prints, at the run's temperature:

| Figure | How it is measured |
|---|---|
| rise, fall, trip, hysteresis | input on a triangle of 1 mV/µs, 50 mV either side of the reference; trip is the active one |
| delay | input ramping at 25 mV/µs from 70 mV short of the reference, at a 2 ns step; from the reference's crossing to OUTB's 50 % point |
| idd | the cell's supply current averaged over one period of a 25 mV/µs triangle between 15 mV past each reference |
| idd_rest, idd_tripped | the same in the two static states, 100 mV either side of the reference |
| high_gap, low_gap | VDD less OUTB at rest, and OUTB once tripped |
| share | from the lag at the converter's slope over 0 to 50 °C, below |

tsense_cmp_lo draws its tail from PBIAS directly, so the bias branch behind it is tsense_ptat's own mirror diode,
which tsense_ptat's rows count. tsense_cmp_hi's bias string and diode are inside the cell and in its idd.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| cmp_hi_delay, µs at 0 °C | −0.6 to 0.6 | 0.287 | 0.459 | 0.114 | 0.282 | 0.242 |
| cmp_hi_delay, µs at 50 °C | −0.6 to 0.6 | 0.110 | 0.284 | −0.058 | 0.100 | 0.047 |
| cmp_hi_hysteresis, mV at 0 °C | 10 to 40 | 18.2 | 19.0 | 17.6 | 18.0 | 18.5 |
| cmp_hi_hysteresis, mV at 50 °C | 10 to 40 | 20.2 | 20.9 | 19.8 | 19.7 | 21.5 |
| cmp_hi_trip, mV at 0 °C | −20 to 20 | −12.5 | −12.0 | −13.0 | −12.6 | −12.5 |
| cmp_hi_trip, mV at 50 °C | −20 to 20 | −15.2 | −14.7 | −15.8 | −15.4 | −15.5 |
| cmp_hi_share, °C at 27 °C | at most 0.175 | 0.102 | 0.067 | 0.081 |  |  |
| cmp_hi_idd_typical, nA at 27 °C | at most 80 | 73.6 |  |  |  |  |
| cmp_hi_idd_corners, nA at 50 °C | at most 120 | 79.1 | 67.8 | 96.8 | 76.7 | 90.5 |
| cmp_hi_high_gap, µV at 0 °C | at most 50,000 | 0.8 | 0.7 | 0.9 | 0.8 | 0.8 |
| cmp_hi_high_gap, µV at 50 °C | at most 50,000 | 0.9 | 0.8 | 1.1 | 0.9 | 1.0 |
| cmp_hi_low_gap, µV at 0 °C | at most 50,000 | 1.1 | 0.9 | 1.4 | 1.0 | 1.6 |
| cmp_hi_low_gap, µV at 50 °C | at most 50,000 | 1.5 | 1.1 | 3.0 | 1.2 | 9.8 |
| cmp_lo_delay, µs at 0 °C | −0.6 to 0.6 | 0.367 | 0.505 | 0.221 | 0.375 | 0.299 |
| cmp_lo_delay, µs at 50 °C | −0.6 to 0.6 | 0.241 | 0.387 | 0.088 | 0.234 | 0.093 |
| cmp_lo_hysteresis, mV at 0 °C | 10 to 40 | 30.8 | 31.4 | 30.2 | 30.7 | 29.6 |
| cmp_lo_hysteresis, mV at 50 °C | 10 to 40 | 32.6 | 33.1 | 31.8 | 32.3 | 28.9 |
| cmp_lo_trip, mV at 0 °C | −20 to 20 | +12.1 | +11.5 | +12.7 | +11.9 | +13.2 |
| cmp_lo_trip, mV at 50 °C | −20 to 20 | +13.5 | +12.8 | +14.5 | +13.3 | +16.6 |
| cmp_lo_share, °C at 27 °C | at most 0.175 | 0.089 | 0.052 | 0.081 |  |  |
| cmp_lo_idd_typical, nA at 27 °C | at most 80 | 69.8 |  |  |  |  |
| cmp_lo_idd_corners, nA at 50 °C | at most 120 | 73.9 | 65.1 | 87.2 | 70.7 | 81.4 |
| cmp_lo_high_gap, µV at 0 °C | at most 50,000 | 0.0 | 0.1 | 0.0 | 0.1 | 0.0 |
| cmp_lo_high_gap, µV at 50 °C | at most 50,000 | 0.0 | 0.0 | 0.1 | 0.1 | 0.1 |
| cmp_lo_low_gap, µV at 0 °C | at most 50,000 | 1.3 | 1.1 | 1.6 | 1.2 | 1.8 |
| cmp_lo_low_gap, µV at 50 °C | at most 50,000 | 1.7 | 1.3 | 3.1 | 1.4 | 9.8 |

Every row holds at every corner it names. The least margin is on tsense_cmp_lo's delay at ss, 0 °C, 0.505 µs against
0.6 µs, and on its trip at fs, 50 °C, 16.6 mV against 20 mV. tsense_cmp_hi's delay is negative at ff, 50 °C, where its
edge comes 0.058 µs before the ramp reaches RefHigh; the lead is larger there than the propagation delay. The lower
limit of −0.6 µs is the project's, beside the upper one that the comparator budget sets.

## Share of the residual

A converter with one real comparator and an ideal other one reads f(T) = 1 / (2 h(T) + e(T)), where the ramp takes
h(T) = 300 mV / s(T) between the references, s(T) = 25 mV/µs (T + 273.15) / 300.15 follows the charge current, and
e(T) is the comparator's lag from the ramp's crossing of its reference to OUTB's 50 % point at that slope. The share
is the largest deviation of f(T) from its line through 0 and 50 °C, in °C through the line's slope. The bench measures
e(T) from 0 to 50 °C in steps of 5 °C inside one run, where a row asks for it with `share_sweep = 1`, and
`benches/tsense/comparator_share.py` computes the share after the run.

The share is very sensitive to the lag. 1 ns is 0.004 % of the 25 µs period, which at the converter's 0.3 %/°C is
about 0.013 °C of reading, so the lag ramps run at a 2 ns step and `study/cmp_crossings.py` repeats the tt share at
1 ns.

By hand, a lag of 0 gives 0 °C, and a constant lag of 0.5 µs gives 0.043 °C with the middle of the sweep above the
line. `tests/test_comparator_share.py` holds both, a lag just either side of the row's 0.175 °C by a three-point form
written out separately, the larger of two unequal deviations in both orders, and a missing, garbled or coarse sweep,
which fails.

| Share, run 5 | tt | ss | ff |
|---|---|---|---|
| tsense_cmp_hi, °C | 0.102 | 0.067 | 0.081 |
| tsense_cmp_lo, °C | 0.089 | 0.052 | 0.081 |

The lags fall close to linearly with temperature, at tt from 252 to 142 ns for tsense_cmp_hi and from 340 to 264 ns
for tsense_cmp_lo, and the middle of the sweep lies below the line at all three corners. The two shares add to
0.191 °C at tt, against the 0.35 °C that the residual budget gives the comparators.

## Crossing runs

`study/cmp_crossings.py` (run by `make study` outside CI; its report `study/cmp_crossings.txt` was made on the working
tree after commit 8925af5, with the cells of that commit) runs the cell bench through `signoff sim` on the
extracted cells at the five corners at 0 and 50 °C, at the crossings, and with each reference 50 mV either side of
its level at the point of each comparator's longest delay. It also repeats the tt share at a 1 ns step.

| Crossing | hi delay, µs | hi trip, mV | hi hysteresis, mV | lo delay, µs | lo trip, mV | lo hysteresis, mV |
|---|---|---|---|---|---|---|
| ss, 0 °C, 1.0 V | 0.459 | −12.0 | 19.0 | 0.505 | +11.5 | 31.4 |
| fs, 0 °C, 1.0 V | 0.242 | −12.5 | 18.5 | 0.299 | +13.2 | 29.6 |
| ff, 50 °C, 0.9 V | −0.041 | −16.0 | 19.5 | 0.091 | +14.6 | 31.8 |
| sf, 50 °C, 0.9 V | 0.127 | −15.4 | 19.8 | 0.263 | +13.3 | 32.4 |

Both comparators are slowest at ss, 0 °C. With the reference moved to 0.55 and 0.65 V, tsense_cmp_hi's delay there is
0.464 and 0.453 µs and its trip −12.0 mV; with RefLow at 0.25 and 0.35 V, tsense_cmp_lo's delay is 0.497 and
0.519 µs and its trip +11.5 and +11.4 mV. Every case works and holds the cell rows, so nothing was added to the
pending list. Halving the step moved the tt shares from 0.1019 to 0.1028 °C and from 0.0893 to 0.0900 °C.

## Layout

Each transistor group is a cell of its own with its ring, and the rings are listed in
`designs/tsense/tsense_cmp_hi.audit.toml` and `tsense_cmp_lo.audit.toml`. The speed of both comparators is set by the
few femtofarads on their signal nets, so those cells lie next to one another in the order the signal flows: the input
pair over the row of loads and buffer mirror over the decision stage, with the inverters beside them. D1, D2, E and O
cross the short gap between two rows on met2. The bias cells and the slow nets' met3 tracks lie apart, and every port
is labelled on met3. The sink of tsense_cmp_hi is fiemo's Mirror. The input pairs and the small devices are rows
of `designs/tsense/packing.py`'s Strand, which draws single fingers on fiemo's own row planner, the pairs in the
common-centroid order that Pair uses. Pair itself runs both drain buses beside the source bus along the whole row,
which in the first layout put 16 to 21 fF on P1 and P2 (design review finding K6).

| Cell | W × H, µm | µm² | Plan, µm² |
|---|---|---|---|
| tsense_cmp_hi | 54.72 × 35.44 | 1,939.3 | 2,400 for both |
| tsense_cmp_lo | 61.97 × 29.41 | 1,822.5 | |

The long bias fingers and sinks (L = 8 µm, with their dummies) set the width of both cells. The two comparators take
3,761.8 µm², 57 % over the plan's 2,400 µm², and with tsense_ptat, tsense_vtoi and tsense_cap the five cells take
17,393.6 µm² of the 20,000 µm² area row, which is judged on the assembled converter.

The extracted wiring on the signal nets of run 5, summed over every capacitor on the net:

| Net | tsense_cmp_hi, fF | tsense_cmp_lo, fF |
|---|---|---|
| P1 | 5.03 | 8.12 |
| P2 | 4.63 | 8.28 |
| D1 | 4.70 | |
| D2 | 4.35 | |
| E | 3.66 | 4.07 |
| O | 3.86 | 3.75 |
| OUTB | 2.35 | 2.33 |

## Not met or not run

The area of the two cells is over the plan, as above. The input pairs are not drawn by the Pair primitive, for the reason above; a Pair
option that lays the drains on opposite sides of the row would let them be, and Strand also overlaps the Devices
class that tsense_vtoi's layout uses. Neither has been merged. No mismatch samples were run, so the trip points are systematic
only; the decision devices of tsense_cmp_hi are 0.42/0.35 µm and carry most of its random offset. The bench runs at
1.0 V, apart from the crossing runs at 0.9 V. The references are bench sources, and the cells' load on them is not
yet measured against tsense_ref. The comparators' leakage at fs and sf, 50 °C is inside their supply rows, but the
DC leakage run of each cell that design review finding R7 names waits for the assembled converter.
