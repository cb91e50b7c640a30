* tsense_cmp_hi and tsense_cmp_lo on tsense_ptat's bias: trip points, hysteresis, delay, supply current, output levels and each comparator's share of the residual

* The references are bench sources until tsense_ref exists. Every input level below is set from them. The lag
* sweep behind each comparator's share runs only where a row asks for it with share_sweep = 1, and the output edges
* that the latch bench's inputs follow only where a run sets edges = 1.
.param high_reference=0.6 low_reference=0.3 share_sweep=0 edges=0

vsupply vdd 0 {vdd}
vout iout 0 0.4
xptat vdd 0 vptat pbias iout tsense_ptat

* Each comparator has a supply source of its own, so that its current, with the bias branch inside the cell, is
* read apart from the PTAT generator's.
vhigh vddhigh 0 {vdd}
vlow vddlow 0 {vdd}
vrefhigh refhigh 0 {high_reference}
vreflow reflow 0 {low_reference}
vinhigh inhigh 0 pwl(0 {high_reference - 0.1} 1 {high_reference - 0.1})
vinlow inlow 0 pwl(0 {low_reference + 0.1} 1 {low_reference + 0.1})
vsweep sweep 0 {share_sweep}
vedges edges 0 {edges}
xhigh vddhigh 0 inhigh refhigh pbias outhigh tsense_cmp_hi
xlow vddlow 0 inlow reflow pbias outlow tsense_cmp_lo
* a latch input with its wiring
chigh outhigh 0 5f
clow outlow 0 5f

.control
* at rest, 100 mV short of each reference: OUTB high
op
let half = v(vdd) / 2
set half = $&half
let asked = v(sweep)
set sweep_asked = $&asked
let asked = v(edges)
set edges_asked = $&asked
let level = 0.1 * v(vdd)
set tenth = $&level
let level = 0.9 * v(vdd)
set ninth = $&level

* input levels from the references, held as variables since each analysis starts a plot of its own
let high = v(refhigh)
let low = v(reflow)
let level = high * 1e3
set high_mV = $&level
let level = low * 1e3
set low_mV = $&level
let level = high + 0.1
set high_tripped = $&level
let level = low - 0.1
set low_tripped = $&level
let level = high - 0.05
set high_start = $&level
let level = high + 0.05
set high_end = $&level
let level = low + 0.05
set low_start = $&level
let level = low - 0.05
set low_end = $&level
let level = high - 0.07
set high_before = $&level
let level = high + 0.04
set high_after = $&level
let level = low + 0.07
set low_before = $&level
let level = low - 0.04
set low_after = $&level
let level = high - 0.06
set high_rest = $&level
let level = high + 0.04
set high_past = $&level
let level = low + 0.07
set low_rest = $&level
let level = low - 0.03
set low_past = $&level
let level = low - 0.015
set bottom = $&level
let level = high + 0.015
set top = $&level
let level = (high - low + 0.03) / 25e3
set leg = $&level
let level = 2 * (high - low + 0.03) / 25e3
set legs = $&level
let level = 3 * (high - low + 0.03) / 25e3
set period_end = $&level

let hi_idd_rest = -i(vhigh) * 1e9
let lo_idd_rest = -i(vlow) * 1e9
let hi_high_gap = (v(vdd) - v(outhigh)) * 1e3
let lo_high_gap = (v(vdd) - v(outlow)) * 1e3
echo hi_idd_rest = $&hi_idd_rest
echo lo_idd_rest = $&lo_idd_rest
echo hi_high_gap = $&hi_high_gap
echo lo_high_gap = $&lo_high_gap

* inner nodes at rest, in mV; tsense_cmp_lo's decision stage sits on P1 and P2
let hi_vtail = v(xhigh.tail) * 1e3
let hi_vp1 = v(xhigh.p1) * 1e3
let hi_vp2 = v(xhigh.p2) * 1e3
let hi_vd1 = v(xhigh.d1) * 1e3
let hi_vd2 = v(xhigh.d2) * 1e3
let lo_vtail = v(xlow.tail) * 1e3
let lo_vp1 = v(xlow.p1) * 1e3
let lo_vp2 = v(xlow.p2) * 1e3
echo hi_vtail = $&hi_vtail
echo hi_vp1 = $&hi_vp1
echo hi_vp2 = $&hi_vp2
echo hi_vd1 = $&hi_vd1
echo hi_vd2 = $&hi_vd2
echo lo_vtail = $&lo_vtail
echo lo_vp1 = $&lo_vp1
echo lo_vp2 = $&lo_vp2

* tripped, 100 mV past each reference: OUTB low
alter @vinhigh[pwl] = [ 0 $high_tripped 1 $high_tripped ]
alter @vinlow[pwl] = [ 0 $low_tripped 1 $low_tripped ]
op
let hi_idd_tripped = -i(vhigh) * 1e9
let lo_idd_tripped = -i(vlow) * 1e9
let hi_low_gap = v(outhigh) * 1e3
let lo_low_gap = v(outlow) * 1e3
echo hi_idd_tripped = $&hi_idd_tripped
echo lo_idd_tripped = $&lo_idd_tripped
echo hi_low_gap = $&hi_low_gap
echo lo_low_gap = $&lo_low_gap

* trip points from a triangle of 1 mV/us, 50 mV either side of each reference
alter @vinhigh[pwl] = [ 0 $high_start 5u $high_start 105u $high_end 205u $high_start ]
alter @vinlow[pwl] = [ 0 $low_start 5u $low_start 105u $low_end 205u $low_start ]
tran 200n 205u 0 200n
meas tran hi_rise_at find v(inhigh) when v(outhigh) = $half fall = 1
meas tran hi_fall_at find v(inhigh) when v(outhigh) = $half rise = 1
meas tran lo_fall_at find v(inlow) when v(outlow) = $half fall = 1
meas tran lo_rise_at find v(inlow) when v(outlow) = $half rise = 1
let hi_rise = hi_rise_at * 1e3 - $high_mV
let hi_fall = hi_fall_at * 1e3 - $high_mV
let lo_rise = lo_rise_at * 1e3 - $low_mV
let lo_fall = lo_fall_at * 1e3 - $low_mV
let hi_hysteresis = hi_rise - hi_fall
let lo_hysteresis = lo_rise - lo_fall
* the active trip point: rising through RefHigh, falling through RefLow
let hi_trip = hi_rise
let lo_trip = lo_fall
echo hi_rise = $&hi_rise
echo hi_fall = $&hi_fall
echo lo_rise = $&lo_rise
echo lo_fall = $&lo_fall
echo hi_hysteresis = $&hi_hysteresis
echo lo_hysteresis = $&lo_hysteresis
echo hi_trip = $&hi_trip
echo lo_trip = $&lo_trip

* Delay from the reference's crossing to OUTB's 50 % point, the input ramping at 25 mV/us from 70 mV short, past
* the far trip point so that the run starts at rest. A step of 2 ns holds the crossing time to about 0.5 ns, which
* the share needs: 1 ns of lag moves the reading by about 0.013 C.
alter @vinhigh[pwl] = [ 0 $high_before 4.4u $high_after ]
alter @vinlow[pwl] = [ 0 $low_before 4.4u $low_after ]
tran 2n 4.4u 0 2n
meas tran hi_edge when v(outhigh) = $half fall = 1
meas tran lo_edge when v(outlow) = $half fall = 1
let hi_delay = (hi_edge - 2.8u) * 1e6
let lo_delay = (lo_edge - 2.8u) * 1e6
echo hi_delay = $&hi_delay
echo lo_delay = $&lo_delay

* supply current averaged over one period of the converter's ramp, 15 mV past each reference at either end
alter @vinhigh[pwl] = [ 0 $bottom $leg $top $legs $bottom $period_end $top ]
alter @vinlow[pwl] = [ 0 $bottom $leg $top $legs $bottom $period_end $top ]
tran 100n $period_end 0 100n
meas tran hi_draw avg i(vhigh) from = $leg to = $period_end
meas tran lo_draw avg i(vlow) from = $leg to = $period_end
let hi_idd = -hi_draw * 1e9
let lo_idd = -lo_draw * 1e9
echo hi_idd = $&hi_idd
echo lo_idd = $&lo_idd

* Lag at the converter's own slope, which follows the charge current, from 0 to 50 C in steps of 5 C. Each line
* "lag KIND CELSIUS SECONDS" goes to benches/tsense/comparator_share.py, which prints each comparator's share.
if $sweep_asked > 0.5
  foreach celsius 0 5 10 15 20 25 30 35 40 45 50
    option temp = $celsius
    let slope = 25e3 * ($celsius + 273.15) / 300.15
    let reach = 0.07 / slope
    let finish = 0.11 / slope
    set reach = $&reach
    set finish = $&finish
    alter @vinhigh[pwl] = [ 0 $high_before $finish $high_after ]
    alter @vinlow[pwl] = [ 0 $low_before $finish $low_after ]
    tran 2n $finish 0 2n
    meas tran hi_swept when v(outhigh) = $half fall = 1
    meas tran lo_swept when v(outlow) = $half fall = 1
    let hi_lag = hi_swept - $reach
    let lo_lag = lo_swept - $reach
    echo lag hi $celsius $&hi_lag
    echo lag lo $celsius $&lo_lag
  end
end

* OUTB's edges from 10 to 90 % of the supply, in ns, at 25 mV/us: asserting from rest, then releasing from the
* tripped state. Each run starts outside the hysteresis band, so that its operating point takes the intended state,
* and goes on 30 to 40 mV past the reference.
if $edges_asked > 0.5
  alter @vinhigh[pwl] = [ 0 $high_rest 4u $high_past ]
  alter @vinlow[pwl] = [ 0 $low_rest 4u $low_past ]
  tran 0.5n 4u 0 0.5n
  meas tran hi_assert_from when v(outhigh) = $ninth fall = 1
  meas tran hi_assert_to when v(outhigh) = $tenth fall = 1
  meas tran lo_assert_from when v(outlow) = $ninth fall = 1
  meas tran lo_assert_to when v(outlow) = $tenth fall = 1
  let hi_assert_edge = (hi_assert_to - hi_assert_from) * 1e9
  let lo_assert_edge = (lo_assert_to - lo_assert_from) * 1e9
  echo hi_assert_edge = $&hi_assert_edge
  echo lo_assert_edge = $&lo_assert_edge
  alter @vinhigh[pwl] = [ 0 $high_past 4u $high_rest ]
  alter @vinlow[pwl] = [ 0 $low_past 4u $low_rest ]
  tran 0.5n 4u 0 0.5n
  meas tran hi_release_from when v(outhigh) = $tenth rise = 1
  meas tran hi_release_to when v(outhigh) = $ninth rise = 1
  meas tran lo_release_from when v(outlow) = $tenth rise = 1
  meas tran lo_release_to when v(outlow) = $ninth rise = 1
  let hi_release_edge = (hi_release_to - hi_release_from) * 1e9
  let lo_release_edge = (lo_release_to - lo_release_from) * 1e9
  echo hi_release_edge = $&hi_release_edge
  echo lo_release_edge = $&lo_release_edge
end
.endc
.end
