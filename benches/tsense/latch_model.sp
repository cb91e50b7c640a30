* tsense_latch against its XSPICE model tsense_latch_model, both driven by one set and reset sequence after a supply ramp with RESETB asserted

.include $ROOT/designs/tsense/tsense_latch_model.spice

* KLU runs the extracted bias cells about three times faster than the default solver, to the same figures.
.options klu

vsupply vdd 0 {vdd}
vout iout 0 0.4
xptat vdd 0 vptat pbias iout tsense_ptat
vct ct 0 0.45
xvtoi vdd 0 vptat pbias ct q qb tsense_vtoi
* the latch and its model share their supply and inputs; the model's outputs drive nothing
vlatch vddlatch 0 pwl(0 0 10u {vdd})
vset setb 0 pwl(0 0 10u {vdd})
vreset resetb 0 pwl(0 0 1 0)
xlatch vddlatch 0 setb resetb q qb out tsense_latch
cout out 0 50f
xmodel vddlatch 0 setb resetb q_model qb_model out_model tsense_latch_model

.control
set wr_singlescale
set wr_vecnames

* Power-up: the supply ramps in 10 us with SETB following it and RESETB asserted, as VCT starts below RefLow.
tran 10n 12u 0 10n
wrdata latch_powerup.txt v(vddlatch) v(setb) v(resetb) v(q) v(qb) v(out) v(q_model) v(qb_model) v(out_model)

* The converter's alternation, set twice, reset twice, both asserted one after the other with SETB released first,
* and both asserted at once, released RESETB first and then SETB first, 400 ns apart. Each input falls in 25 ns and
* rises in 100 ns, a little slower than the comparators' outputs.
let level = v(vdd)[0]
set full = $&level
alter @vlatch[pwl] = [ 0 $full 1 $full ]
alter @vset[pwl] = [ 0 $full 0.8u $full 0.825u 0 1.2u 0 1.3u $full 2.4u $full 2.425u 0 2.8u 0 2.9u $full 4u $full 4.025u 0 4.4u 0 4.5u $full 4.8u $full 4.825u 0 5.2u 0 5.3u $full 7.2u $full 7.225u 0 8u 0 8.1u $full 8.8u $full 8.825u 0 9.6u 0 9.7u $full 10u $full 10.025u 0 10.4u 0 10.5u $full ]
alter @vreset[pwl] = [ 0 0 0.4u 0 0.5u $full 1.6u $full 1.625u 0 2u 0 2.1u $full 3.2u $full 3.225u 0 3.6u 0 3.7u $full 5.6u $full 5.625u 0 6u 0 6.1u $full 6.4u $full 6.425u 0 6.8u 0 6.9u $full 7.6u $full 7.625u 0 8.4u 0 8.5u $full 8.8u $full 8.825u 0 9.2u 0 9.3u $full 10u $full 10.025u 0 10.8u 0 10.9u $full ]
tran 0.1n 11.2u 0 0.5n
wrdata latch_sequence.txt v(vddlatch) v(setb) v(resetb) v(q) v(qb) v(out) v(q_model) v(qb_model) v(out_model)
.endc
.end
