* Generated from designs/tsense/tsense_ref.spice.j2 with build/tsense/sizes.toml by designs/tsense/build.py.
* tsense_ref: RefHigh and RefLow, each a native follower stack over one lower device, biased from PBIAS.
.subckt tsense_ref VDD VSS PBIAS REFH REFL
{%- set p = "sky130_fd_pr__" ~ ref.bias.dev %}
{%- set native = "sky130_fd_pr__" ~ ref.native.dev %}
{%- for kind, level, gate in (("high", "REFH", "GH"), ("low", "REFL", "GL")) %}
{%- set own = ref[kind] %}
{%- set tag = kind[0]|upper %}

* {{ level }}: bias string from VDD into {{ gate }}
{%- for finger in range(ref.bias.series) %}
XP{{ tag }}_{{ finger + 1 }} {{ gate if finger == 0 else "P" ~ tag ~ finger }} PBIAS {{ "VDD" if finger == ref.bias.series - 1 else "P" ~ tag ~ (finger + 1) }} VDD {{ p }} w={{ ref.bias.w }} l={{ ref.bias.l }} nf=1
{%- endfor %}

* {{ level }}: native follower stack from {{ gate }}, gates on {{ gate }}
{%- for finger in range(own.stack) %}
XN{{ tag }}_{{ finger + 1 }} {{ gate if finger == 0 else "N" ~ tag ~ finger }} {{ gate }} {{ level if finger == own.stack - 1 else "N" ~ tag ~ (finger + 1) }} VSS {{ native }} w={{ ref.native.w }} l={{ ref.native.l }} nf=1
{%- endfor %}

* {{ level }}: lower device
XL{{ tag }} {{ level }} {{ gate }} VSS VSS sky130_fd_pr__{{ own.lower_dev }} w={{ own.lower_w }} l={{ own.lower_l }} nf=1
{%- endfor %}
.ends
