# tsense_latch datasheet

`tsense_latch` turns the comparators' edges into the converter's output and steers the charge path. tsense_cmp_hi
asserts SETB as VCT reaches RefHigh and tsense_cmp_lo asserts RESETB as VCT reaches RefLow, both active low. The cell
is two cross-coupled NAND2 gates and three inverters, which drive the switches of tsense_vtoi through Q and QB and
the period counter through OUT. Its XSPICE model `tsense_latch_model` stands in for it in the converter's fast
temperature sweeps.

Every figure below comes from run 8, `.ci/run` on a clean clone of commit 87446ad, unless a test or another run is
named. Its sign-off figures are in `build/signoff/tsense/spec/values.csv` and the bench logs under
`build/signoff/tsense/spec/latch/` and `build/signoff/tsense/spec/latch_model/`, all on the netlists that Magic
extracted from the layouts of tsense_ptat, tsense_vtoi and tsense_latch, with wire resistance.

## Design

The gate of X takes SETB and Y, and the gate of Y takes RESETB and X. SETB low forces X high, so Y falls, Q and OUT
rise and QB falls. That is the set state, in which tsense_vtoi's sink discharges CT. RESETB low forces Y high, so Q
and OUT fall and QB rises. That is the reset state, in which the source charges CT. With both inputs released the
latch holds its state. Q and OUT come from Y through inverters of their own, so that the counter's load and wiring
do not slow the switch drives, and QB comes from X. In each NAND gate the nfet on the held input sits next to the
output.

Every device is a regular-threshold nfet_01v8 or pfet_01v8 of 0.15 µm length. Each device is off in one of the two
static states, and the architecture's leakage rule allows a low-threshold device there only from 1 µm length.

At power-up VCT lies at ground, below RefLow, so tsense_cmp_lo asserts RESETB and the latch comes up in the charge
state. The latch has no preferred state of its own. With both inputs released during the supply ramp it came up set
at most corners, and skewing the NAND gates did not make either state dependable (design review, L1). The charge
state at start-up therefore rests on RESETB, and the row `latch_start` holds it.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.0 V, the pfet sources and wells |
| VSS | ground | nfet sources, the substrate and the p-tap ring |
| SETB | input | OUTB of tsense_cmp_hi, asserted low as VCT reaches RefHigh |
| RESETB | input | OUTB of tsense_cmp_lo, asserted low as VCT reaches RefLow |
| Q | output | to tsense_vtoi's Q; high discharges CT |
| QB | output | to tsense_vtoi's QB, the complement of Q |
| OUT | output | to the period counter, high in the discharge state |

## Truth table

| SETB | RESETB | X | Y | Q | QB | OUT | State |
|---|---|---|---|---|---|---|---|
| low | high | high | low | high | low | high | set: CT discharges |
| high | low | low | high | low | high | low | reset: CT charges |
| high | high | held | held | held | held | held | hold |
| low | low | high | high | low | low | low | both asserted |

With both inputs asserted both switch drives are low, so the charge source's switch to CT and its dump switch are
both on and the sink is cut off from both. The input released last decides the state that follows. In the converter the two
comparators cannot both be tripped once their bias is up, since VCT cannot lie above RefHigh and below RefLow at once.

## Sizes

`designs/tsense/latch.py` sizes the cell on every build, after tsense_vtoi, from the table `[latch]` of
`designs/tsense/targets.toml`, and writes the sizes into `build/tsense/sizes.toml`. Those of run 8 follow.

| Device | nfet_01v8, W/L µm | pfet_01v8, W/L µm |
|---|---|---|
| NAND gate of X, each of two | 0.42/0.15, in series | 0.42/0.15, in parallel |
| NAND gate of Y, each of two | 0.42/0.15, in series | 0.42/0.15, in parallel |
| inverter of Q | 0.42/0.15 | 0.5/0.15 |
| inverter of QB | 0.42/0.15 | 0.5/0.15 |
| inverter of OUT | 0.42/0.15 | 1.0/0.15 |

The sizing picks each device from a list of widths from 0.42 to 3 µm, the narrowest whose 10 to 90 % edge into its
node's load stays within the edge target of 10 ns at the slowest of the five corners at 0 and 50 °C. A device's edge
is its node's load times the integral of dV / I over the timed part of the swing, with I the device's current at
full gate drive. ngspice sweeps every listed width of each kind on its own at every corner and temperature, because
the kit gives a narrow device much less current for each micrometre than a wide one (a pfet of 0.42 µm half as much
as one of 1 µm at sf, 0 °C). The two NAND stacks count twice. The load of each node is the gates it drives and a
wiring allowance of 6 fF, and Q and QB also carry tsense_vtoi's two switch gates, whose charge over a full swing
ngspice measures at 9.95 fF for the pair. OUT carries the counter's 50 fF.

| Node | Load, fF | Predicted rise, ns | Predicted fall, ns | Extracted wiring, fF |
|---|---|---|---|---|
| X | 7.68 | 5.98 | 1.68 | 5.71 |
| Y | 8.99 | 6.99 | 1.96 | 5.94 |
| Q | 15.95 | 7.62 | 1.74 | 1.28 |
| QB | 15.95 | 7.62 | 1.74 | 1.28 |
| OUT | 56.0 | 9.84 | 6.11 | 1.36 |

Each rise is predicted at sf, 0 °C and each fall at fs, 0 °C, where the pulling device is slowest. The extracted
wiring of each node is the sum of every capacitor with a terminal on it in the netlist that signoff extracted in
run 8, `build/signoff/tsense/spec/latch/*/cells.spice`. X and Y use nearly all of their allowance, because their
risers run beside the inputs' between the two banks.

`tests/test_latch.py` steps each output inverter of the drawn sizes alone into its node's predicted load at the
corner of its prediction and holds its edge to the prediction within 15 %; on the working tree the six edges came out
0.6 to 1.9 % slower. It also holds every output edge of the whole schematic, driven by 1 ns input edges with the
switches and 6 fF on each output, within the 10 ns target at sf, fs and ss, 0 °C. There the inputs of the inverters
move in a few nanoseconds, and the switches' gates take less charge at their working voltages than with their
channels at a rail, so the edges of Q and QB come out up to a quarter faster than the step prediction.

## Layout

The nfets sit in one bank and the pfets in another above it, each in its own ring, p-tap round the nfets and an
n-tap loop in the well round the pfets. Each bank is a few rows side by side, and both banks break their diffusion at
the same devices, so every gate stands at one place in both. Dummies sit at both ends of every row. Q, QB and OUT
cross the gap between the banks on metal 2, and X, Y, SETB and RESETB run on metal 3 trunks. The ring list is `designs/tsense/tsense_latch.audit.toml`, and
`tests/test_latch_layout.py` draws the cell at 33 sets of widths across the range the sizing can give and holds each
to its audit, its schematic's gate sizes and its port labels.

The cell takes 227.7 µm² (run 8), against the architecture's 300 µm² for the latch and buffer.

| Cell | Area, µm² (run 8) | Planned µm² |
|---|---|---|
| tsense_ptat | 6,235.4 | 600 for the pair, 2,500 for RB and part of 1,000 for the mirrors |
| tsense_vtoi | 5,661.8 | 400 for the stack, 600 for the amplifier and part of 1,000 for the mirrors |
| tsense_cap | 1,734.4 | 1,600 |
| tsense_cmp_hi and tsense_cmp_lo | 1,939.3 and 1,822.5 | 2,400 together |
| tsense_latch | 227.7 | 300 |
| the six cells | 17,621.1 | |

The converter's area row of 20,000 µm² is judged on the assembled layout, which is not drawn yet. The six cells'
bounding boxes alone take 88 % of it.

## Bench

`benches/tsense/latch.sp` instantiates the extracted tsense_ptat, tsense_vtoi and tsense_latch. tsense_vtoi's CT is
held at 0.45 V, so that its switches, whose gates Q and QB drive, sit at their working voltages. OUT carries 50 fF.
The latch has a supply source of its own. Each input falls over its whole swing in 25 ns and rises in 100 ns, 20 and
80 ns from 10 to 90 %, a little slower than the comparators' outputs (below). The run starts with RESETB asserted,
then releases it, sets, releases SETB, resets and releases RESETB, 400 ns apart. It prints, at the run's
temperature:

| Figure | How it is measured |
|---|---|
| set_delay, reset_delay | from SETB's or RESETB's 50 % point as it falls to OUT's 50 % point, ns |
| q_low_gap to out_high_gap | each output's distance from its rail in the static state where it sits at that rail, 100 ns before the next edge, mV |
| idd_set, idd_reset | the latch's supply current averaged over 100 ns of each static state with both inputs released, nA |
| start_gap | after a 10 µs supply ramp with SETB following it and RESETB asserted, the largest distance of Q, QB and OUT from their charge-state levels, mV |
| the model's figures | below |

The comparators' output edges come from the comparator bench with `edges = 1`, which ramps each input at 25 mV/µs
from outside its hysteresis band to 30 or 40 mV past its reference and back, at a 0.5 ns step (`signoff sim
signoff/tsense.toml comparator --corner C --at temp=T --at edges=1 --at share_sweep=0`, on the comparators of this
commit).

| OUTB edge, 10 to 90 %, ns | tt, 27 °C | ss, 0 °C | sf, 0 °C | fs, 0 °C |
|---|---|---|---|---|
| tsense_cmp_hi, asserting (falling) | 11.8 | 15.9 | 14.1 | 11.7 |
| tsense_cmp_hi, releasing (rising) | 56.4 | 72.8 | 66.0 | 61.0 |
| tsense_cmp_lo, asserting (falling) | 9.1 | 11.3 | 10.6 | 9.0 |
| tsense_cmp_lo, releasing (rising) | 41.0 | 46.4 | 47.9 | 42.5 |

A repeat at tt, 27 °C at a 0.2 ns step, on the working tree with ramps that ended 10 and 20 mV past the
references, gave each of these within 0.01 ns. The releasing edges are four to five times slower than the asserting
ones. They change the latch's state only where both inputs are asserted.

## Sign-off rows

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| latch_set_delay, ns at 0 °C | at most 50 | 14.78 | 19.79 | 11.24 | 22.88 | 12.18 |
| latch_set_delay, ns at 50 °C | at most 50 | 11.32 | 15.09 | 8.12 | 15.41 | 8.56 |
| latch_reset_delay, ns at 0 °C | at most 50 | 13.52 | 17.53 | 10.57 | 20.48 | 11.88 |
| latch_reset_delay, ns at 50 °C | at most 50 | 10.85 | 14.12 | 7.94 | 14.13 | 8.78 |
| latch_idd_set_typical, nA at 27 °C | at most 1 | 0.030 | | | | |
| latch_idd_reset_typical, nA at 27 °C | at most 1 | 0.074 | | | | |
| latch_idd_set_corners, nA at 50 °C | at most 20 | 0.134 | 0.021 | 0.932 | 0.014 | 2.194 |
| latch_idd_reset_corners, nA at 50 °C | at most 20 | 0.355 | 0.052 | 2.421 | 0.036 | 3.522 |
| latch_start, µV at 0 °C | at most 10,000 | 0.04 | 0.1 | 0.32 | 0.1 | 0.77 |
| latch_start, µV at 50 °C | at most 10,000 | 1.60 | 0.36 | 8.11 | 0.12 | 16.71 |

The six gap rows, each at most 10 mV at 0, 27 and 50 °C, hold at every corner. An output sitting high is within
0.1 µV of VDD at every corner. One sitting low is furthest from ground at fs, 50 °C: Q and QB at 10.8 µV and OUT at
16.7 µV, where the off pfets leak into the on nfets.

| Low gap, µV | tt 27 °C | ss 0 °C | ff 50 °C | sf 0 °C | fs 50 °C |
|---|---|---|---|---|---|
| Q | 0.10 | 0.01 | 2.24 | 0.00 | 10.84 |
| QB | 0.10 | 0.02 | 2.24 | 0.01 | 10.84 |
| OUT | 0.32 | 0.02 | 8.11 | 0.01 | 16.71 |

The least margin is on the set delay at sf, 0 °C, 22.9 ns against 50 ns, where the pfets that raise X and Q and OUT
are slowest. The static current is largest at fs, 50 °C, 3.5 nA in the reset state against 20 nA, and the
architecture plans 10 nA for the cell, mostly dynamic: each period the latch swings about 100 fF of its own and its
loads, about 4 nA at 40 kHz, and the inputs' slow edges add some current through the NAND gates.

The latch's delay adds to each comparator's lag in the converter's loop. From 0 to 50 °C at tt it falls by 3.5 ns on
set and 2.7 ns on reset. A lag that falls linearly by that much bends the reading by 0.002 °C by the comparators'
share arithmetic (`benches/tsense/comparator_share.py`), but the delay is measured at 0 and 50 °C only, so its bend
is not known. The oscillator bench of the assembled converter will measure it with the rest of the loop.

## XSPICE model

`designs/tsense/tsense_latch_model.spice` holds the subcircuit `tsense_latch_model`, with the same ports as
tsense_latch. An adc_bridge for each input, at the input threshold measured on the latch, feeds two cross-coupled
d_nand gates, which drive three d_inverter gates and a dac_bridge for each output. The input bridges switch a falling
input and the NAND gates in 0.1 ns each. Each inverter carries the rest of the measured delay from the falling input
to its output, after the input's crossing of its threshold and half the output bridge's ramp. A slowly rising input
moves the transistor gate later than a falling one, so each input bridge's rising delay is taken from the delay
measured where that input is released first from both asserted. Each output bridge ramps linearly between the
measured levels over its measured 10 to 90 % edge / 0.8.

`designs/tsense/latch_model.py` writes the model from `designs/tsense/tsense_latch_figures.txt`, the latch bench's
figures at tt and 27 °C, and `make latch-model` remakes both files from a `signoff sim` of the latch bench on the
extracted cells. Both are committed and say in their first line that they are generated. The model's parameters:

| Parameter | Value | From |
|---|---|---|
| SETB and RESETB thresholds | 494.9 and 492.0 mV | 0.1 V/µs input ramps through the reset and the set state |
| input bridges, falling input | 0.1 ns | fixed |
| input bridges, rising input | 15.2 ns (SETB), 16.8 ns (RESETB) | the delays with SETB released first to QB and RESETB released first to OUT, 26.7 and 28.5 ns |
| NAND gates | 0.1 ns | fixed |
| Q inverter, rise and fall | 10.78 and 9.61 ns | set_q_delay 12.18 ns and reset_q_delay 10.86 ns |
| QB inverter, rise and fall | 11.00 and 9.30 ns | reset_qb_delay 12.39 ns and set_qb_delay 10.43 ns |
| OUT inverter, rise and fall | 10.39 and 9.99 ns | set_delay 12.82 ns and reset_delay 12.08 ns |
| Q bridge ramps, rise and fall | 1.95 and 1.69 ns | 10 to 90 % edges of 1.56 and 1.35 ns |
| QB bridge ramps, rise and fall | 1.79 and 1.59 ns | 1.43 and 1.27 ns |
| OUT bridge ramps, rise and fall | 4.00 and 3.38 ns | 3.20 and 2.70 ns |
| levels | low 0.1 to 0.3 µV, high VDD | the six gaps |

`tests/test_latch_model.py` works the arithmetic by hand on round figures, holds each derived delay just either side
of zero, fails each missing, garbled, doubled and unknown figure and a missing file, and checks that the committed
model is the generator's output of the committed figures. As a second simulation, it drives the model alone in
ngspice with the latch bench's input edges and holds its eight delays to the figures within 0.05 ns.

The bench `benches/tsense/latch_model.sp` drives the extracted latch, loaded as in the latch bench, and the model
with the same inputs. First the supply ramps in 10 µs with SETB following it and RESETB asserted. Then, 400 ns
apart, come the converter's alternation twice, a repeated set, a repeated reset, both inputs asserted one after the
other and released SETB first, and both asserted at once and released RESETB first and then SETB first.
`benches/tsense/latch_compare.py` reads both runs' waveforms. It compares the three outputs' states at the end of
the power-up and just before each input event and at the end, and matches each output's edges between events in
order. An output that switches a different number of times in the two counts as one more differing state.

| Row, tt 27 °C (run 8) | Limit | Result |
|---|---|---|
| latch_model_states | 0 | 0 of 87 states read |
| latch_model_edges, ns | at most 20 | 0.37, over 30 matched edges |

`tests/test_latch_compare.py` holds the comparison to cases worked out in full: identical waveforms, an edge shifted
just either side of 20 ns on either side, the larger of two unequal differences in both orders, a model stuck in one
state, a glitch, a wrong power-up state, inputs asserted together, and a garbled or missing file, which fails.

The model holds only at tt, 27 °C, where it was made. Its delays do not follow temperature or corner, and its
outputs do not follow the supply, so a sweep that leans on the latch's own delay must use the transistor latch.

## Not covered

- No mismatch samples. The latch's function does not depend on matching.
- The bench runs at 1.0 V only.
- The comparators' outputs at power-up, before their bias is up, are not simulated here. The startup bench of the
  assembled converter covers them.
- The DC leakage run of R7 at fs, 50 °C waits for the converter; the static current rows above are the latch's part.
