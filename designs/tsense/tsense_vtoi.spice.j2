* Generated from designs/tsense/tsense_vtoi.spice.j2 with build/tsense/sizes.toml by designs/tsense/build.py.
* tsense_vtoi: folded amplifier forcing VPTAT across the scaling stack, replica bias, charge source and discharge sink.
.subckt tsense_vtoi VDD VSS VPTAT PBIAS CT Q QB
{%- set v = vtoi %}
{%- macro model(dev) %}sky130_fd_pr__{{ dev }}{% endmacro %}
{%- macro size(part, w="w", l="l") %}w={{ part[w] }} l={{ part[l] }} nf=1{% endmacro %}

* copies of IB from PBIAS: amplifier tail, sink bias, cascode bias and the replica's feed
{%- for branch, drain in (("tail", "TAIL"), ("sink", "NB"), ("cascode", "NC"), ("replica", "VG")) %}
{%- for finger in range(v.bias[branch]) %}
XMB_{{ branch|upper }}_{{ finger + 1 }} {{ drain }} PBIAS VDD VDD {{ model(v.bias.dev) }} {{ size(v.bias) }}
{%- endfor %}
{%- endfor %}

* input pair, VPTAT against the top of the stack
{%- for finger in range(v.input.nf) %}
XMI_P_{{ finger + 1 }} F1 VPTAT TAIL VDD {{ model(v.input.dev) }} {{ size(v.input) }}
XMI_N_{{ finger + 1 }} F2 VS TAIL VDD {{ model(v.input.dev) }} {{ size(v.input) }}
{%- endfor %}

* sinks under the input drains, with their diode
{%- for finger in range(v.sink.nf) %}
XMS_DIODE_{{ finger + 1 }} NB NB VSS VSS {{ model(v.sink.dev) }} {{ size(v.sink) }}
XMS_P_{{ finger + 1 }} F1 NB VSS VSS {{ model(v.sink.dev) }} {{ size(v.sink) }}
XMS_N_{{ finger + 1 }} F2 NB VSS VSS {{ model(v.sink.dev) }} {{ size(v.sink) }}
{%- endfor %}

* folding cascodes and their gate bias
{%- for finger in range(v.cascode.nf) %}
XMC_P_{{ finger + 1 }} O1 NC F1 VSS {{ model(v.cascode.dev) }} {{ size(v.cascode) }}
XMC_N_{{ finger + 1 }} OUT NC F2 VSS {{ model(v.cascode.dev) }} {{ size(v.cascode) }}
{%- endfor %}
XMC_BIAS NC NC VSS VSS {{ model(v.cascode.dev) }} {{ size(v.cascode, "bias_w", "bias_l") }}

* pfet load, diode on the folded side of VPTAT
{%- for finger in range(v.load.nf) %}
XML_DIODE_{{ finger + 1 }} O1 O1 VDD VDD {{ model(v.load.dev) }} {{ size(v.load) }}
XML_OUT_{{ finger + 1 }} OUT O1 VDD VDD {{ model(v.load.dev) }} {{ size(v.load) }}
{%- endfor %}

* follower from the charge source's diode to the top of the stack
XMF CH OUT VS VSS {{ model(v.follower.dev) }} {{ size(v.follower) }}

* scaling stack and its diode-connected replica, each a string of series fingers
{%- for chain, top, count, prefix, w in (("ST", "VS", v.stack.series, "S", "w"), ("RP", "VG", v.stack.replica_series, "R", "replica_w")) %}
{%- for finger in range(count) %}
XM{{ chain }}_{{ finger + 1 }} {{ top if finger == 0 else prefix ~ finger }} VG {{ "VSS" if finger == count - 1 else prefix ~ (finger + 1) }} VSS {{ model(v.stack.dev) }} {{ size(v.stack, w) }}
{%- endfor %}
{%- endfor %}

* charge source: self-cascode pfet mirror 1:1:1, diode CH, outputs SRC and DN
{%- for branch, middle, drain in (("DIODE", "XA", "CH"), ("OUT", "XB", "SRC"), ("COPY", "XC", "DN")) %}
XMP_{{ branch }} {{ middle }} CH VDD VDD {{ model(v.source.dev) }} {{ size(v.source) }}
XMP_{{ branch }}_CASCODE {{ drain }} CH {{ middle }} VDD {{ model(v.source.dev) }} {{ size(v.source, "cascode_w", "cascode_l") }}
{%- endfor %}

* discharge sink: self-cascode nfet mirror 1:1, diode DN, output SNK
{%- for branch, middle, drain in (("DIODE", "YA", "DN"), ("OUT", "YB", "SNK")) %}
XMN_{{ branch }} {{ middle }} DN VSS VSS {{ model(v.discharge.dev) }} {{ size(v.discharge) }}
XMN_{{ branch }}_CASCODE {{ drain }} DN {{ middle }} VSS {{ model(v.discharge.dev) }} {{ size(v.discharge, "cascode_w", "cascode_l") }}
{%- endfor %}

* switches: Q low charges CT, Q high discharges it, and the idle current goes to a rail
XSW_CHARGE CT Q SRC VDD {{ model(v.switch.pdev) }} {{ size(v.switch) }}
XSW_CHARGE_DUMP VSS QB SRC VDD {{ model(v.switch.pdev) }} {{ size(v.switch) }}
XSW_DISCHARGE CT Q SNK VSS {{ model(v.switch.ndev) }} {{ size(v.switch) }}
XSW_DISCHARGE_DUMP VDD QB SNK VSS {{ model(v.switch.ndev) }} {{ size(v.switch) }}
.ends
