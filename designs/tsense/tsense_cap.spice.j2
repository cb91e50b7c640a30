* Generated from designs/tsense/tsense_cap.spice.j2 with build/tsense/sizes.toml by designs/tsense/build.py.
* tsense_cap: timing capacitor CT, one group of MIM units in a ring of dummy units over a {{ cap.shield }} shield.
.subckt tsense_cap TOP BOTTOM SHIELD
{%- set model = "sky130_fd_pr__" ~ cap.dev %}
{%- set size = "w=%g l=%g"|format(cap.unit, cap.unit) %}

* CT, top plate first
{%- for unit in range(cap.units) %}
XC1_{{ unit + 1 }} TOP BOTTOM {{ model }} {{ size }}
{%- endfor %}

* dummy units, both plates on the shield
{%- for unit in range(cap.dummy_units) %}
XD{{ unit + 1 }} SHIELD SHIELD {{ model }} {{ size }}
{%- endfor %}
.ends
