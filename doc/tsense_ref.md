# tsense_ref datasheet

`tsense_ref` gives the two levels between which the timing capacitor's voltage VCT runs, RefHigh at REFH, about
0.60 V, and RefLow at REFL, about 0.27 V. The converter's frequency goes as I / (2 CT (RefHigh - RefLow)), so the
converter needs the swing between the two levels to hold still over temperature, while each level only has to stay
where its comparator works. Each level is a self-cascode of three parts: a string of tsense_ptat's mirror unit that
carries IB / 6 from PBIAS, a follower stack of native nfet_03v3_nvt fingers, and one lower device. The only load on
each level is the input of its comparator.

Every figure below comes from run 10, `.ci/run` on a clean clone of commit e9ac9dd, unless a test or the study is
named. Its sign-off figures are in `build/signoff/tsense/spec/values.csv` and the bench logs under
`build/signoff/tsense/spec/reference/`, all on the netlists that Magic extracted from the layouts of tsense_ptat,
tsense_ref and the two comparators, with wire resistance.

## Design

The bias string feeds the follower stack's top node (GH or GL), which is also the gate of every native finger and of
the lower device. The stack's bottom is the level. The lower device sinks the whole current with its drain at the
level, so the level is the lower device's gate-source voltage less the follower stack's. The native fingers sit in
the substrate, so the follower's threshold rises with the level through the body effect, and that rise sets how far
each level lies below its top node.

| Level | Follower stack | Lower device | Why that lower device |
|---|---|---|---|
| RefHigh | 22 native fingers 0.42/0.9 µm in series | nfet_g5v0d10v5 0.8/15 µm | a gate-source voltage above 0.6 V with the follower on top needs the thick-oxide device |
| RefLow | 80 native fingers 0.42/0.9 µm in series | nfet_01v8 1/0.25 µm | a short regular device sits about 0.1 V above a long one and keeps GL low |

A follower at 0.6 V needs a gate-source voltage under about 0.15 V with its source 0.6 V above the substrate, so that
its top node stays at least 100 mV under VDD for the bias string. Only the native device gives that. In runs of a single
native finger outside the project, not committed, its gate-source voltage at a fixed current bent by 2 to 4 mV over
0 to 50 °C when it lay near zero, and by under 0.4 mV above about 0.12 V. Each stack is long enough to keep its
follower out of that region at tt, ss and ff, and the share rows judge the result.

Neither level is flat. Both fall by about 0.4 mV/K, and the sizing picks the stack lengths so that their difference,
the swing, stays straight, since a bend in the swing bends the converter's reading while a common drift of both
levels moves only the comparators' trip points. The drift section gives the reason and the cost.

The bias strings take PBIAS rather than IOUT, which the architecture's net table routes to tsense_ref. IOUT is a full
copy of IB, about 26 nA, which alone exceeds the 15 nA that the current row allows both levels. A string of three
fingers of tsense_ptat's mirror unit in series carries IB / 6, about 4.7 nA on the drawn cells at tt, 27 °C. IOUT
stays as tsense_ptat's probe of IB.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.0 V, the bias strings' sources and the pfet cell's well |
| VSS | supply | ground, the substrate of every nfet |
| PBIAS | input | tsense_ptat's mirror gate |
| REFH | output | RefHigh, to REF of tsense_cmp_hi and nothing else |
| REFL | output | RefLow, to REF of tsense_cmp_lo and nothing else |

## Sizes

`fiemo build tsense` writes the sizes into `build/tsense/sizes.toml` under `[ref]` on every build. The targets are
`[reference]` in `designs/tsense/targets.toml`.

| Part | Device | W/L (µm) | Count |
|---|---|---|---|
| bias string, each level | pfet_01v8_lvt | 2/8 | 3 in series |
| RefHigh follower | nfet_03v3_nvt | 0.42/0.9 | 22 in series |
| RefHigh lower device | nfet_g5v0d10v5 | 0.8/15 | 1 |
| RefLow follower | nfet_03v3_nvt | 0.42/0.9 | 80 in series |
| RefLow lower device | nfet_01v8 | 1/0.25 | 1 |

## Sizing

`designs/tsense/reference.py` takes the string length whose current comes nearest `bias_nA`, from the current of one
mirror finger as tsense_ptat's sizing predicts IB (25.12 nA, so three fingers give 4.19 nA). It then runs ngspice at
tt, ss and ff with every candidate follower stack (14 to 28 fingers for RefHigh, 48 to 96 for RefLow) over its lower
device, each fed by an ideal current that follows the predicted IB / 6 over temperature, and sweeps 0 to 50 °C in
steps of 5 °C. Of the pairs whose levels at tt, 27 °C lie within `window_mV` (30 mV) of 600 and 300 mV, it keeps the
one whose swing has the least worst share of the residual over the three corners, by the arithmetic of
`benches/tsense/reference_share.py`, and stops the build if even that share exceeds `share_C` (0.06 °C).

The prediction and the drawn schematic on the real tsense_ptat agree as follows (`tests/test_reference.py`, one
ngspice run at tt). The schematic's bias string carries 4.68 nA against the ideal 4.19 nA, which accounts for the
difference.

| Figure at tt | Predicted | Schematic | Test holds |
|---|---|---|---|
| RefHigh at 27 °C | 594.1 mV | 595.1 mV | within 5 mV |
| RefLow at 27 °C | 271.8 mV | 269.3 mV | within 5 mV |
| RefHigh slope | -411.6 µV/K | -403.6 µV/K | within 10 % |
| RefLow slope | -373.5 µV/K | -377.5 µV/K | within 10 % |
| worst share at tt, ss and ff | 0.049 °C | 0.080 °C at ss (run 10) | under 0.10 °C at tt |

## Levels over temperature

The bench sweeps temperature inside each run. The levels below are from the runs at 27 °C of run 10, in mV.

| °C | RefHigh tt | RefLow tt | Swing tt | RefHigh ss | RefLow ss | Swing ss | RefHigh ff | RefLow ff | Swing ff |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 605.77 | 279.28 | 326.49 | 569.11 | 245.01 | 324.10 | 638.58 | 309.94 | 328.64 |
| 5 | 603.82 | 277.47 | 326.36 | 567.17 | 243.15 | 324.02 | 636.57 | 308.04 | 328.54 |
| 10 | 601.86 | 275.64 | 326.22 | 565.22 | 241.29 | 323.93 | 634.53 | 306.09 | 328.44 |
| 15 | 599.88 | 273.81 | 326.07 | 563.26 | 239.43 | 323.84 | 632.45 | 304.11 | 328.34 |
| 20 | 597.89 | 271.95 | 325.93 | 561.29 | 237.55 | 323.73 | 630.32 | 302.08 | 328.24 |
| 25 | 595.88 | 270.08 | 325.80 | 559.31 | 235.68 | 323.63 | 628.15 | 300.01 | 328.15 |
| 30 | 593.86 | 268.19 | 325.66 | 557.32 | 233.80 | 323.52 | 625.93 | 297.87 | 328.05 |
| 35 | 591.82 | 266.28 | 325.53 | 555.32 | 231.91 | 323.41 | 623.64 | 295.68 | 327.97 |
| 40 | 589.76 | 264.35 | 325.41 | 553.31 | 230.02 | 323.29 | 621.30 | 293.42 | 327.88 |
| 45 | 587.69 | 262.39 | 325.30 | 551.29 | 228.11 | 323.18 | 618.89 | 291.10 | 327.79 |
| 50 | 585.59 | 260.40 | 325.19 | 549.27 | 226.20 | 323.07 | 616.40 | 288.70 | 327.71 |

## Sign-off rows

Every row is held on the extracted cells by `signoff/tsense.toml`. Limits are the rows' own.

| Row | Figure | Limit | Where | Worst in run 10 |
|---|---|---|---|---|
| ref_high | high | 550 to 650 mV | tt, 27 °C | 595.07 mV |
| ref_low | low | 250 to 350 mV | tt, 27 °C | 269.33 mV |
| ref_swing | swing | 250 to 350 mV | every corner, 0 and 50 °C | 321.28 mV (sf, 50 °C) to 332.38 mV (fs, 0 °C) |
| ref_share | share | at most 0.10 °C | tt, ss, ff | 0.080 °C (ss); tt 0.017, ff 0.012 |
| ref_settling | settling | at most 0.5 ms | every corner, 0 °C | 0.053 ms (sf) |
| ref_idd_typical | idd | at most 15 nA | tt, 27 °C | 9.40 nA |
| ref_idd_corners | idd | at most 30 nA | every corner, 50 °C | 11.21 nA (ff) |
| ref_high_drift (stretch) | high_drift | at most 50 ppm/°C | every corner | 678 (tt) to 839 (sf) ppm/°C, unmet |
| ref_low_drift (stretch) | low_drift | at most 50 ppm/°C | every corner | 1,399 (tt) to 1,725 (sf) ppm/°C, unmet |

The bench `benches/tsense/reference.sp` prints high, low, swing and idd from an operating point at the run's
temperature, then ramps every supply from 0 V in 10 µs and prints the time after which each level stays within 1 mV
of its operating point (a level that never settles reads the whole 0.6 ms window), and last sweeps 0 to 50 °C in
steps of 5 °C and prints each step's levels. `benches/tsense/reference_share.py` reads that sweep and prints
high_drift and low_drift by the box method, the spread over the sweep against the sweep's mean and its 50 °C span,
and the swing's share.

## Share of the residual

The share is the largest deviation of (T + 273.15) / swing(T) from its line through 0 and 50 °C, in °C through the
line's slope. At ss the swing runs 324.10, 323.63 and 323.07 mV at 0, 25 and 50 °C. The quotient is then 842.80,
921.28 and 1,000.26 K/V, the line's middle is 921.53 K/V and its slope 3.149 K/V a degree, so the middle lies
0.080 °C below the line, which is the figure the script printed there (share_middle -0.079 °C at 25 °C). The swing
itself falls by 20.6 µV/K at ss, which alone would give 0.040 °C, and its bend gives the rest.

At sf, a corner that the row does not name, the share is 0.101 °C (study/ref_crossings.txt), and the sizing does not
look at sf.

## Drift

Each level falls by about 0.4 mV/K at every corner, 678 to 839 ppm/°C for RefHigh and 1,399 to 1,725 ppm/°C for
RefLow against the 50 ppm/°C of the locked stretch rows. In a search of native-over-thick-oxide stacks for RefHigh run before
the sizing was written, outside the project and not committed, the flattest one whose bias string kept at least
100 mV at every corner at 0 and 50 °C still fell by 279 µV/K at tt. A
flatter RefHigh needs a lower device closer to moderate inversion, whose gate voltage then leaves the bias string
under 100 mV at ss and fs. signoff prints both stretch rows as unmet with these figures. The locked pending list
takes no new rows but signoff's own faults, so these misses are recorded here and in the design review.

Over 0 to 50 °C each reference moves by about 20 mV, and over corners and temperature RefHigh spans 549 to 639 mV and
RefLow 224 to 315 mV. The comparator rows hold their references at 0.60 and 0.30 V. `study/ref_crossings.txt` ran the
comparator bench at each skew and extreme corner with the references at these levels, and tsense_cmp_lo's active trip
reads +26.0 mV at fs, 50 °C, where RefLow is 223.9 mV, against the ±20 mV of cmp_lo_trip. Every other comparator
figure held. That miss is recorded here and in the design review (G1), since the locked pending list takes no new
row, and the assembled converter's rows judge it next.

## Headroom and the crossings

Each bias string keeps at least 137.8 mV across it, the RefHigh string at fs, 0 °C. `study/ref_crossings.txt` also
runs the bench at the crossing corners, ss and fs at 0 °C and ff and sf at 50 °C with a 0.9 V supply. Every reference
row held there but ref_share at sf, 50 °C, 0.9 V (0.107 °C), a corner that the row does not name. The least bias
headroom at 0.9 V was 184.5 mV (ff, 50 °C).

## Layout

`designs/tsense/reference_layout.py` draws four ringed transistor cells and packs them in columns under met3 tracks
with `packing.place`: both bias strings as two rows of one pfet cell, both follower stacks folded into rows of at
most 24 fingers in one ptap ring (RefHigh one row of 22, RefLow four rows of 20), and each lower device in a cell of
its own. The native rows carry the thick-oxide marker, HVNTM over their diffusion, and LVTN and LVID round their
gates. `designs/tsense/tsense_ref.audit.toml` lists the four rings, and `fiemo check tsense` audits them.

| Cell | µm × µm | µm² |
|---|---|---|
| tsense_ref_bias | 46.33 × 12.67 | 587.0 |
| tsense_ref_native | 34.32 × 20.38 | 699.4 |
| tsense_ref_lower_high | 49.62 × 6.10 | 302.7 |
| tsense_ref_lower_low | 5.42 × 6.44 | 34.9 |
| tsense_ref | 85.24 × 26.21 | 2,234.1 |

The architecture plans 1,600 µm² for the references and the floorplan gives tsense_ref a box of 1,400 µm², so the
cell as drawn is 834 µm² over its box. The bias strings' 8 µm fingers with their dummies and the 15 µm lower device
with its dummies take most of the excess. The converter's area row is judged on the assembled layout, and the
floorplan issue redraws the cells into their boxes.

## Not met or not run

- The stretch rows ref_high_drift and ref_low_drift are unmet, as the drift section gives.
- tsense_cmp_lo misses cmp_lo_trip at fs, 50 °C with the references' own levels (study/ref_crossings.txt).
- The share at sf is 0.101 °C at 1.0 V and 0.107 °C at 0.9 V; the row names tt, ss and ff only.
- No mismatch samples were run. The RefLow lower device is 0.25 µm long, and the converter's mismatch row, trimmed at
  0 and 50 °C, judges the spread of the swing once the converter is assembled.
- RefHigh's bias string keeps only 80.4 mV at fs, 27 °C with a 0.9 V supply, and the swing then falls by 0.395 %
  (design review G2). The supply_shift stretch row already fails at tt, mainly through IB (converter datasheet,
  Not met).
- Driven by tsense_ref rather than by ideal sources, each comparator is up to 57 ns slower, because the levels move
  by up to about 1 mV as the comparators switch (design review G4). The comparator rows hold their references ideal.
- fiemo's ngspice runner lacks signoff's `ngbehavior=hsa`, so the sizing's share prediction at ss and ff differs from
  signoff's (design review G5).
- The levels stand inverted for the first 12.6 µs of a supply ramp at fs, 0 °C, until tsense_ptat starts (design
  review G6). The start-up with the converter's other cells waits for the startup bench of the assembled converter.
- signoff's extraction of tsense_ptat joins the pieces of the PBIAS label in an order that changes between runs, so the
  bench at tt, 0 °C settled in 0.0382 ms in run 10 and in 0.0420 ms in the crossing study, on one layout and deck.
  Every DC figure repeats. It is a
  `tool:` row on `signoff/pending`.
