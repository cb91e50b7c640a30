* Generated from designs/tsense/tsense_cmp_lo.spice.j2 with build/tsense/sizes.toml by designs/tsense/build.py.
* tsense_cmp_lo: RefLow comparator, pfet preamplifier loaded by the cross-coupled decision stage, buffer; OUTB low once
* tripped.
.subckt tsense_cmp_lo VDD VSS IN REF PBIAS OUTB
{%- set c = cmp_lo %}
{%- macro model(dev) %}sky130_fd_pr__{{ dev }}{% endmacro %}
{%- macro size(part) %}w={{ part.w }} l={{ part.l }} nf=1{% endmacro %}

* tail, copies of IB from PBIAS
{%- for finger in range(c.bias.fingers) %}
XMB_{{ finger + 1 }} TAIL PBIAS VDD VDD {{ model(c.bias.dev) }} {{ size(c.bias) }}
{%- endfor %}

* input pair, the ramp's side one finger wider
{%- for finger in range(c.input.ramp) %}
XMI_RAMP_{{ finger + 1 }} P1 IN TAIL VDD {{ model(c.input.dev) }} {{ size(c.input) }}
{%- endfor %}
{%- for finger in range(c.input.reference) %}
XMI_REF_{{ finger + 1 }} P2 REF TAIL VDD {{ model(c.input.dev) }} {{ size(c.input) }}
{%- endfor %}

* decision stage as the pair's load: diodes, the cross device that holds P1 at rest, and the wider one that holds P2
* once tripped
XMD_DIODE_1 P1 P1 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
XMD_DIODE_2 P2 P2 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
XMD_REST P1 P2 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
{%- for finger in range(c.decision.other) %}
XMD_TRIPPED_{{ finger + 1 }} P2 P1 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
{%- endfor %}

* buffer: P2 pulls O down, and P1's copy pulls it up through the pfet mirror
XMO_DOWN O P2 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
XMO_UP E P1 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
XME_DIODE E E VDD VDD {{ model(c.buffer.dev) }} {{ size(c.buffer) }}
{%- for finger in range(c.buffer.copies) %}
XME_OUT_{{ finger + 1 }} O E VDD VDD {{ model(c.buffer.dev) }} {{ size(c.buffer) }}
{%- endfor %}

* output inverter
XMV_P OUTB O VDD VDD {{ model(c.inverter.pdev) }} w={{ c.inverter.w }} l={{ c.inverter.l }} nf=1
XMV_N OUTB O VSS VSS {{ model(c.inverter.ndev) }} w={{ c.inverter.w }} l={{ c.inverter.l }} nf=1
.ends
