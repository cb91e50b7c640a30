* tsense_latch loaded by tsense_vtoi's switches and the counter's input: delays, rail gaps, static current in each state, and the figures of its XSPICE model

* Each input falls over the whole swing in 25 ns and rises in 100 ns, 20 and 80 ns from 10 to 90 %, a little slower
* than the comparators' slowest edges (see doc/tsense_latch.md).

* KLU runs the extracted bias cells about three times faster than the default solver, to the same figures.
.options klu

vsupply vdd 0 {vdd}
vout iout 0 0.4
xptat vdd 0 vptat pbias iout tsense_ptat
* CT held at the middle of its swing, so that the switches see their working drain and source voltages
vct ct 0 0.45
xvtoi vdd 0 vptat pbias ct q qb tsense_vtoi
* the latch has a supply source of its own, so that its current is read apart from the bias cells'
vlatch vddlatch 0 pwl(0 {vdd} 1 {vdd})
vset setb 0 pwl(0 {vdd} 1 {vdd})
vreset resetb 0 pwl(0 0 1 0)
xlatch vddlatch 0 setb resetb q qb out tsense_latch
* the period counter's input with its wiring
cout out 0 50f

.control
op
let half = v(vddlatch) / 2
let low = 0.1 * v(vddlatch)
let high = 0.9 * v(vddlatch)
set half = $&half
set low = $&low
set high = $&high
let full = v(vddlatch)
set full = $&full

* Edges and holds, 400 ns apart. The run starts with RESETB asserted, as at power-up, then releases it, sets,
* releases SETB, resets and releases RESETB; the holds end 100 ns before the next edge, where the state is static.
* Then both inputs are asserted from the set state and SETB is released first, and again from the set state with
* RESETB released first, for the model's response to a rising input.
alter @vset[pwl] = [ 0 $full 1u $full 1.025u 0 1.4u 0 1.5u $full 2.8u $full 2.825u 0 3.6u 0 3.7u $full 4.4u $full 4.425u 0 5.6u 0 5.7u $full ]
alter @vreset[pwl] = [ 0 0 0.4u 0 0.5u $full 2u $full 2.025u 0 2.4u 0 2.5u $full 3.2u $full 3.225u 0 4u 0 4.1u $full 4.8u $full 4.825u 0 5.2u 0 5.3u $full ]
tran 0.1n 6u 0 0.5n

* static state after reset and after set; a gap is the distance from the rail, either side
meas tran reset_draw avg i(vlatch) from = 0.8u to = 0.9u
meas tran set_draw avg i(vlatch) from = 1.8u to = 1.9u
let idd_reset = -reset_draw * 1e9
let idd_set = -set_draw * 1e9
echo idd_reset = $&idd_reset
echo idd_set = $&idd_set
meas tran reset_q find v(q) at = 0.9u
meas tran reset_qb find v(qb) at = 0.9u
meas tran reset_out find v(out) at = 0.9u
meas tran set_q find v(q) at = 1.9u
meas tran set_qb find v(qb) at = 1.9u
meas tran set_out find v(out) at = 1.9u
let q_low_gap = abs(reset_q) * 1e3
let qb_high_gap = abs($full - reset_qb) * 1e3
let out_low_gap = abs(reset_out) * 1e3
let q_high_gap = abs($full - set_q) * 1e3
let qb_low_gap = abs(set_qb) * 1e3
let out_high_gap = abs($full - set_out) * 1e3
echo q_low_gap = $&q_low_gap
echo q_high_gap = $&q_high_gap
echo qb_low_gap = $&qb_low_gap
echo qb_high_gap = $&qb_high_gap
echo out_low_gap = $&out_low_gap
echo out_high_gap = $&out_high_gap

* the supply and the whole falling and rising edges of an input, in V and ns, for the model
echo supply = $full
meas tran input_from when v(setb) = $high fall = 1
meas tran input_to when v(setb) = $low fall = 1
let input_edge = (input_to - input_from) / 0.8 * 1e9
echo input_edge = $&input_edge
meas tran release_from when v(setb) = $low rise = 1
meas tran release_to when v(setb) = $high rise = 1
let release_edge = (release_to - release_from) / 0.8 * 1e9
echo release_edge = $&release_edge

* delays from each input's 50 % point, in ns: SETB falls at 1 us, RESETB at 2 us
meas tran set_at when v(setb) = $half fall = 1
meas tran reset_at when v(resetb) = $half fall = 1
meas tran set_q_at when v(q) = $half rise = 1
meas tran set_qb_at when v(qb) = $half fall = 1
meas tran set_out_at when v(out) = $half rise = 1
meas tran reset_q_at when v(q) = $half fall = 1
meas tran reset_qb_at when v(qb) = $half rise = 1
meas tran reset_out_at when v(out) = $half fall = 1
let set_delay = (set_out_at - set_at) * 1e9
let reset_delay = (reset_out_at - reset_at) * 1e9
let set_q_delay = (set_q_at - set_at) * 1e9
let set_qb_delay = (set_qb_at - set_at) * 1e9
let reset_q_delay = (reset_q_at - reset_at) * 1e9
let reset_qb_delay = (reset_qb_at - reset_at) * 1e9
echo set_delay = $&set_delay
echo reset_delay = $&reset_delay
echo set_q_delay = $&set_q_delay
echo set_qb_delay = $&set_qb_delay
echo reset_q_delay = $&reset_q_delay
echo reset_qb_delay = $&reset_qb_delay

* from a rising input's 50 % point with both asserted, in ns: SETB released first at 3.6 us, RESETB at 5.2 us
meas tran release_set_at when v(setb) = $half rise = 2
meas tran release_reset_at when v(resetb) = $half rise = 4
meas tran release_set_qb_at when v(qb) = $half rise = 2
meas tran release_reset_q_at when v(q) = $half rise = 4
meas tran release_reset_out_at when v(out) = $half rise = 4
let release_set_qb_delay = (release_set_qb_at - release_set_at) * 1e9
let release_reset_q_delay = (release_reset_q_at - release_reset_at) * 1e9
let release_reset_out_delay = (release_reset_out_at - release_reset_at) * 1e9
echo release_set_qb_delay = $&release_set_qb_delay
echo release_reset_q_delay = $&release_reset_q_delay
echo release_reset_out_delay = $&release_reset_out_delay

* output edges from 10 to 90 % of the swing, in ns
meas tran q_rise_from when v(q) = $low rise = 1
meas tran q_rise_to when v(q) = $high rise = 1
meas tran q_fall_from when v(q) = $high fall = 1
meas tran q_fall_to when v(q) = $low fall = 1
meas tran qb_rise_from when v(qb) = $low rise = 1
meas tran qb_rise_to when v(qb) = $high rise = 1
meas tran qb_fall_from when v(qb) = $high fall = 1
meas tran qb_fall_to when v(qb) = $low fall = 1
meas tran out_rise_from when v(out) = $low rise = 1
meas tran out_rise_to when v(out) = $high rise = 1
meas tran out_fall_from when v(out) = $high fall = 1
meas tran out_fall_to when v(out) = $low fall = 1
let q_rise = (q_rise_to - q_rise_from) * 1e9
let q_fall = (q_fall_to - q_fall_from) * 1e9
let qb_rise = (qb_rise_to - qb_rise_from) * 1e9
let qb_fall = (qb_fall_to - qb_fall_from) * 1e9
let out_rise = (out_rise_to - out_rise_from) * 1e9
let out_fall = (out_fall_to - out_fall_from) * 1e9
echo q_rise = $&q_rise
echo q_fall = $&q_fall
echo qb_rise = $&qb_rise
echo qb_fall = $&qb_fall
echo out_rise = $&out_rise
echo out_fall = $&out_fall

* Input thresholds from ramps of 0.1 V/us: SETB falls through the reset state, then RESETB through the set state.
* The latch's own delay moves each figure by about 1 mV.
alter @vset[pwl] = [ 0 $full 1u $full 11u 0 11.5u 0 11.6u $full ]
alter @vreset[pwl] = [ 0 0 0.4u 0 0.5u $full 12u $full 22u 0 ]
tran 10n 22u 0 10n
meas tran set_threshold_at find v(setb) when v(out) = $half rise = 1
meas tran reset_threshold_at find v(resetb) when v(out) = $half fall = 1
let set_threshold = set_threshold_at * 1e3
let reset_threshold = reset_threshold_at * 1e3
echo set_threshold = $&set_threshold
echo reset_threshold = $&reset_threshold

* Power-up: the supply ramps in 10 us with SETB following it and RESETB asserted, as VCT starts below RefLow. The
* figure is the largest distance of Q, QB and OUT from their levels in the charge state, in mV.
alter @vlatch[pwl] = [ 0 0 10u $full ]
alter @vset[pwl] = [ 0 0 10u $full ]
alter @vreset[pwl] = [ 0 0 1 0 ]
tran 10n 12u 0 10n
meas tran start_q find v(q) at = 12u
meas tran start_qb find v(qb) at = 12u
meas tran start_out find v(out) at = 12u
let start_gap = max(abs(start_q), max(abs($full - start_qb), abs(start_out))) * 1e3
echo start_gap = $&start_gap
.endc
.end
