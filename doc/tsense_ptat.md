# tsense_ptat datasheet

`tsense_ptat` is the converter's PTAT generator. A self-cascode pair of nfet_01v8_lvt in weak inversion makes
VPTAT, a copy of VPTAT across the poly resistor RB sets the bias current IB = VPTAT / RB, and a pfet mirror hands
copies of IB to the other cells. A start-up branch leaves the zero-current state at power-up.

Every figure below comes from run 1, `.ci/run` on a clean clone of commit 5747560, unless a test is named. Its
sign-off figures are in `build/signoff/tsense/spec/values.csv` and the bench logs under
`build/signoff/tsense/spec/ptat/`, all on the netlist that Magic extracted from the layout with wire resistance.

## Design

M2 sits over M4 with a common gate G, M4's drain and M2's source forming the VPTAT node. M2 is K units and M4 one
unit of the same size, drawn as one common-gate Pair in a centroid row. M2's drain is tied to G, so the pair is
its own diode. In weak inversion the two devices carry one current only when M4, in triode, has VPTAT across it,
which is about UT ln(1 + K) with full body effect and n UT ln K without.

M1 is a copy of M2, K units, with its gate on G and its source on RB. At equal currents its gate-source voltage
equals M2's, so RB carries a copy of VPTAT and IB = VPTAT / RB. The pfet mirror has its diode on PBIAS in M1's
branch and copies IB into the core and out of the cell at IOUT. Round the loop the gain is
(n UT / I) / (n UT / I + RB), below one, so the loop settles at the one current where I RB equals the copy of VPTAT.

The loop also holds at zero current. The start-up branch is a long regular pfet pull-up and a sense nfet, both
driven by G, which make N1 high while G is low. N1 then turns on the kick nfet, which pulls PBIAS down until the
core conducts, G rises and the sense nfet pulls N1 back to ground.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.0 V, the sources and wells of the pfets |
| VSS | ground | sources of M4 and of the start-up nfets, RB's low end, the substrate and the p-tap rings |
| VPTAT | output | the core voltage, for the gate of the V-to-I amplifier |
| PBIAS | output | the gate of the bias mirror; a pfet_01v8_lvt of the same unit with its source on VDD copies IB |
| IOUT | output | a 1:1 copy of IB, sourced into a load held between ground and about 0.6 V |

## Sizes

`fiemo build tsense` sizes the cell on every build from `designs/tsense/targets.toml` (VPTAT 70 mV and IB 25 nA at
tt, 27 °C) and writes `build/tsense/sizes.toml`. The sizes of run 1 follow.

| Device | Model | W × L, um | Fingers |
|---|---|---|---|
| M2, upper device of the core | nfet_01v8_lvt | 2 × 4 | 10 |
| M4, lower device of the core | nfet_01v8_lvt | 2 × 4 | 1 |
| M1, copy of M2 onto RB | nfet_01v8_lvt | 2 × 4 | 10 |
| bias mirror, diode, core and IOUT branches | pfet_01v8_lvt | 2 × 8 | 2 each |
| start-up pull-up | pfet_01v8 | 0.42 × 10 | 1 |
| start-up sense and kick | nfet_01v8 | 1 × 1 | 1 each |
| RB | res_high_po, 0.35 um | 70 segments of 40 um | |

Each row of fingers has one dummy at each end. The pfet_01v8 pull-up is 10 um long because
the kit's bin for 0.42/20 um stops ngspice at ss.

## Sizing

The sizing code solves equation 4.4 of the thesis on a multi-modal CMOS sensor, section 4.1, with the body effect
of M2 written as a threshold rise of beta VPTAT. Its Lambert-W solution, equation 4.5, starts the solver, which
then refines the root on equation 4.4 itself, because the first-order solution goes negative for K below 1. The
slope factor n is the mean of M2's and M4's, since they run at current densities K apart, and beta is M2's. Both
come from an ngspice run of one unit at 0, 27 and 50 °C. K is the even number nearest to the solution for the
target, because the centroid row puts the single M4 finger in the middle of an even count of M2 fingers.

RB's length comes from the resistance that the kit's model declares for one segment, heads included, read from
the kit's files by `fiemo.tempco`. Its count of segments is the predicted VPTAT over the target IB, rounded.

| Figure at tt, 27 °C | Sizing code | Extracted, run 1 |
|---|---|---|
| n, beta | 1.424, 0.216 | |
| K, exact and drawn | 9.42, 10 | |
| VPTAT, mV | 71.68 | 73.01 |
| VPTAT slope from 0 to 50 °C, mV/K | 0.1818 | 0.1754 |
| IB, nA | 25.12 | 26.35 |
| IB(50 °C) / IB(0 °C) | 1.108 | 1.119 |

`tests/test_ptat.py::test_sizing_agrees_with_the_schematic_operating_point` holds the schematic's operating point
to the sizing code within 10 % on VPTAT, 15 % on the slope, 20 % on IB and 3 % on the IB ratio. The slope is well
under n UT ln K / T, which with n of 1.3 would give 0.26 mV/K, because VPTAT has a part that does not scale with
temperature.

## Operating point

| Node, mV, or current, nA, at 27 °C | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| VPTAT | 73.01 | 72.81 | 73.35 | 72.73 | 73.30 |
| RB's top, M1's source | 74.59 | 73.59 | 75.70 | 73.41 | 75.83 |
| G | 383.4 | 400.3 | 367.8 | 353.8 | 413.2 |
| PBIAS | 569.3 | 490.5 | 645.8 | 431.0 | 712.3 |
| IB at IOUT, held at 0.4 V | 26.35 | 23.52 | 30.43 | 25.75 | 27.03 |
| supply current, IOUT included | 78.88 | 70.46 | 91.00 | 77.30 | 80.65 |

The ss corner takes high resistors and ff low ones, as the locked corners set. The lowest IB of the run is
22.05 nA at ss, 0 °C, and the highest 31.97 nA at ff, 50 °C. M4 runs in triode with VPTAT across it by design. Of
the saturated devices M2 has the least drain-source voltage, G less VPTAT, which is 260 mV at sf, 50 °C.

The start-up pull-up carries 0.17 nA at fs, 50 °C once the core runs
(`tests/test_ptat.py::test_start_up_branch_draws_under_one_nanoampere_once_running`, schematic netlist).

## Bias resistor

RB is 70 segments of 0.35 um res_high_po with a body of 40 um each, 2,800 um in all, drawn side by side at a
0.70 um pitch and joined on met1. The model declares 2.853 MΩ at 27 °C and a rise of 2.50 % from 0 to 50 °C, of
which ngspice applies all (`tests/test_ptat.py::test_rb_as_drawn_holds_its_declared_coefficients`). The cell
`tsense_ptat_rb` with its p-tap ring measures 51.3 by 46.9 um, 2,407 um².

## Sign-off rows

The rows are the project's own, in `signoff/tsense.toml`, beside the locked table. The bench is
`benches/tsense/ptat.sp`. It sweeps temperature from 0 to 50 °C in steps of 5 °C inside each run for the slope
and the IB ratio, and ramps a second copy of the cell from 0 V in 10 us for the start-up time.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| ptat_vptat, mV at 27 °C | 60 to 100 | 73.01 | 72.81 | 73.35 | 72.73 | 73.30 |
| ptat_slope, mV/K | at least 0.155 | 0.1754 | 0.1764 | 0.1743 | 0.1754 | 0.1756 |
| ptat_ib_typical, nA at 27 °C | at most 30 | 26.35 | | | | |
| ptat_ib_corners, nA at 50 °C | at most 40 | | 24.75 | 31.97 | 27.11 | 28.46 |
| ptat_ib_ratio, % | −2.5 to 2.5 | 1.66 | 1.85 | 1.58 | 1.93 | 1.84 |
| ptat_startup, ms at 0 °C | at most 0.2 | 0.0135 | 0.0145 | 0.0135 | 0.0185 | 0.0115 |
| ptat_startup, ms at 50 °C | at most 0.2 | 0.0107 | 0.0112 | 0.0107 | 0.0115 | 0.0107 |

The start-up rows come from run 12, `fiemo check tsense` on the redrawn layout described under Layout. Run 12 read
the other rows the same as run 1 to the digits given. On run 1's layout the start-up times were 0.0100 to
0.0155 ms.

The slope row's limit is the sizing code's 0.182 mV/K less 15 %, which
`tests/test_ptat.py::test_slope_row_is_the_prediction_less_fifteen_percent` keeps in step with the sizing code.
The IB ratio row compares IB(50 °C) / IB(0 °C) with VPTAT(50 °C) / VPTAT(0 °C) over RB's declared change of
1.025001, which `tests/test_ptat.py::test_bench_uses_the_declared_change_of_rb` holds to `fiemo.tempco`. Had
ngspice dropped RB's coefficients, the row would read about 2.5 percentage points higher. The 30 nA limit is the plan's IB at the
typical corner, and the 40 nA limit keeps every current mirrored from IB within 40/30 of the supply plan, which
leaves the rest of the 1 µA supply_corners row for leakage.

## Planted faults

| Fault | Patch | Caught by | Run 1 |
|---|---|---|---|
| ratio_inverted | the unit ratio swapped in the sizing code | row ptat_vptat | 2.77 to 2.81 mV at the five corners |
| ring_deleted | the tap of the core's ring left out of the layout script | `fiemo audit` | "FAIL closed ring tsense_ptat_core" |
| dummy_floating | the li tie of the core's left dummy gate erased | `fiemo audit` | "FAIL gate cell tsense_ptat_core at (3.425, 5.125) um" |

## Layout

The PTAT pair stands at the bottom of the transistor column in a ring of its own, outside every shared ring,
because the ring_deleted fault removes that ring and the audit's `own` mark holds it to the pair alone. Above it
the copy M1 and the start-up kick pair share one p-tap ring on VSS, and above those the bias mirror, folded into
two rows whose second is the first turned through 180 degrees, shares one n-tap loop on VDD with the pull-up. Each
transistor cell is a cell of its own, drawn with `ring = "shared"` where it sits in a shared ring, and the ring list
names the shared ring for each cell with its rail. Six met3 tracks run over the right end of the column, one for
each net, and VSS and R run beside it next to RB, so that RB's stubs cross no cell. Met2 stubs join the cells'
buses and rings to the tracks. The ports are labelled on their tracks. The cell uses no layer above met3.

The sizes below are those of the cells of commit 7a737fb, whose whole area run 13 (`.ci/run` on a clean clone of commit 6f7c1ec) reports as 5,394.4 um².

| Cell | W × H, um | um² |
|---|---|---|
| tsense_ptat_core, M2 and M4, with its ring | 60.5 × 8.8 | 534 |
| tsense_ptat_nfets, M1 and the kick pair in one ring | 55.7 × 12.9 | 719 |
| tsense_ptat_pfets, the mirror in two rows and the pull-up in one ring | 48.0 × 19.1 | 919 |
| tsense_ptat_rb, RB | 51.3 × 46.9 | 2,407 |
| tsense_ptat, bounding box | 115.0 × 46.9 | 5,394 |

The cell was 133.0 by 46.9 um, 6,235 um², with each transistor cell in a ring of its own and the tracks in a
channel beside the column. Its height is RB's, and its width is the pair's row of 60.5 um beside RB. The floorplan's
box of about 4,600 um² needs the pair folded as well, which `Pair(rows=3)` draws as a two-dimensional common
centroid of 31.6 by 21.7 um (cell pair_nfet_rows of the primitives). Folded, the pair is taller than the room that
the other cells leave beside it under RB's height, so the fold waits for a placement that sets cells side by side
under one set of tracks. `doc/design_review.rst` gives the figures as finding A1.

## Limits

- The cell draws two branches of IB, 52.5 nA at tt, 27 °C besides IOUT, where the plan's cell table has 30 nA.
- RB's copy of VPTAT runs 1.0 mV above VPTAT at 0 °C and 2.1 mV above at 50 °C at tt, and up to 3.1 mV above at
  fs, 50 °C, because M1 and the mirror's diode sit at higher drain voltages than their partners. IB therefore rises 1.6 to 1.9 % more from 0 to 50 °C
  than VPTAT over RB alone would make it.
- No mismatch samples were run, so the spread of VPTAT and IB between dies is not known yet.
- The bench runs at 1.0 V only.
- signoff's LVS matches RB by its total length. `tests/test_ptat.py::test_extracted_rb_has_the_schematic_segments_one_for_one`
  compares its segments one for one, and the pending row `fiemo:tool:rb_segments` records the gap.
- The audit checks the rings of the five transistor cells. RB's ring is not audited, because the audit judges a
  ring by the diffusion it encloses.
