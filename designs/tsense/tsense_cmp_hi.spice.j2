* Generated from designs/tsense/tsense_cmp_hi.spice.j2 with build/tsense/sizes.toml by designs/tsense/build.py.
* tsense_cmp_hi: RefHigh comparator, nfet preamplifier, cross-coupled decision stage, buffer; OUTB low once tripped.
.subckt tsense_cmp_hi VDD VSS IN REF PBIAS OUTB
{%- set c = cmp_hi %}
{%- macro model(dev) %}sky130_fd_pr__{{ dev }}{% endmacro %}
{%- macro size(part) %}w={{ part.w }} l={{ part.l }} nf=1{% endmacro %}

* copy of IB from PBIAS, a string of mirror fingers in series, into the sink's diode, and the tail
{%- for finger in range(c.bias.series) %}
XMB_{{ finger + 1 }} {{ "NB" if finger == c.bias.series - 1 else "NB" ~ (finger + 1) }} PBIAS {{ "VDD" if finger == 0 else "NB" ~ finger }} VDD {{ model(c.bias.dev) }} {{ size(c.bias) }}
{%- endfor %}
XMN_DIODE NB NB VSS VSS {{ model(c.sink.dev) }} {{ size(c.sink) }}
{%- for finger in range(c.bias.fingers) %}
XMN_TAIL_{{ finger + 1 }} TAIL NB VSS VSS {{ model(c.sink.dev) }} {{ size(c.sink) }}
{%- endfor %}

* input pair, the ramp's side one finger wider
{%- for finger in range(c.input.ramp) %}
XMI_RAMP_{{ finger + 1 }} P1 IN TAIL VSS {{ model(c.input.dev) }} {{ size(c.input) }}
{%- endfor %}
{%- for finger in range(c.input.reference) %}
XMI_REF_{{ finger + 1 }} P2 REF TAIL VSS {{ model(c.input.dev) }} {{ size(c.input) }}
{%- endfor %}

* pfet loads and their copies into the decision stage
XML_DIODE_1 P1 P1 VDD VDD {{ model(c.load.dev) }} {{ size(c.load) }}
XML_DIODE_2 P2 P2 VDD VDD {{ model(c.load.dev) }} {{ size(c.load) }}
{%- for finger in range(c.load.copies) %}
XML_COPY_1_{{ finger + 1 }} D1 P1 VDD VDD {{ model(c.load.dev) }} {{ size(c.load) }}
XML_COPY_2_{{ finger + 1 }} D2 P2 VDD VDD {{ model(c.load.dev) }} {{ size(c.load) }}
{%- endfor %}

* decision stage: diodes, the cross device that holds D1 at rest, and the wider one that holds D2 once tripped
XMD_DIODE_1 D1 D1 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
XMD_DIODE_2 D2 D2 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
XMD_REST D1 D2 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
{%- for finger in range(c.decision.other) %}
XMD_TRIPPED_{{ finger + 1 }} D2 D1 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
{%- endfor %}

* buffer: D2 pulls O down, and D1's copy pulls it up through the pfet mirror
XMO_DOWN O D2 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
XMO_UP E D1 VSS VSS {{ model(c.decision.dev) }} {{ size(c.decision) }}
XME_DIODE E E VDD VDD {{ model(c.buffer.dev) }} {{ size(c.buffer) }}
{%- for finger in range(c.buffer.copies) %}
XME_OUT_{{ finger + 1 }} O E VDD VDD {{ model(c.buffer.dev) }} {{ size(c.buffer) }}
{%- endfor %}

* output inverter
XMV_P OUTB O VDD VDD {{ model(c.inverter.pdev) }} w={{ c.inverter.w }} l={{ c.inverter.l }} nf=1
XMV_N OUTB O VSS VSS {{ model(c.inverter.ndev) }} w={{ c.inverter.w }} l={{ c.inverter.l }} nf=1
.ends
