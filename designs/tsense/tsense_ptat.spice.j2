* Generated from designs/tsense/tsense_ptat.spice.j2 with build/tsense/sizes.toml by designs/tsense/build.py.
* tsense_ptat: self-cascode PTAT core, VPTAT copied across RB, pfet bias mirror and start-up.
.subckt tsense_ptat VDD VSS VPTAT PBIAS IOUT
{%- set n = "sky130_fd_pr__" ~ core.dev %}
{%- set p = "sky130_fd_pr__" ~ mirror.dev %}

* M2 over M4, common gate G
{%- for unit in range(core.upper_units) %}
XM2_{{ unit + 1 }} G G VPTAT VSS {{ n }} w={{ core.w }} l={{ core.l }} nf=1
{%- endfor %}
{%- for unit in range(core.lower_units) %}
XM4_{{ unit + 1 }} VPTAT G VSS VSS {{ n }} w={{ core.w }} l={{ core.l }} nf=1
{%- endfor %}

* M1, a copy of M2 whose source carries VPTAT onto RB
{%- for unit in range(core.copy_units) %}
XM1_{{ unit + 1 }} PBIAS G R VSS {{ n }} w={{ core.w }} l={{ core.l }} nf=1
{%- endfor %}

* RB in straight segments from R to ground
{%- for segment in range(rb.segments) %}
XRB_{{ segment + 1 }} {{ "R" if segment == 0 else "RB" ~ segment }} {{ "VSS" if segment == rb.segments - 1 else "RB" ~ (segment + 1) }} VSS sky130_fd_pr__{{ rb.dev }}_{{ "%.2f"|format(rb.w)|replace(".", "p") }} l={{ rb.segment_l }}
{%- endfor %}

* pfet mirror: diode on PBIAS, copies into the core and out of the cell
{%- for finger in range(mirror.nf) %}
XMP_IN_{{ finger + 1 }} PBIAS PBIAS VDD VDD {{ p }} w={{ mirror.w }} l={{ mirror.l }} nf=1
XMP_CORE_{{ finger + 1 }} G PBIAS VDD VDD {{ p }} w={{ mirror.w }} l={{ mirror.l }} nf=1
XMP_OUT_{{ finger + 1 }} IOUT PBIAS VDD VDD {{ p }} w={{ mirror.w }} l={{ mirror.l }} nf=1
{%- endfor %}

* start-up: N1 is high while G is low, and then pulls PBIAS down
XMS_UP N1 G VDD VDD sky130_fd_pr__{{ startup.pull_up_dev }} w={{ startup.pull_up_w }} l={{ startup.pull_up_l }} nf=1
XMS_SENSE N1 G VSS VSS sky130_fd_pr__{{ startup.switch_dev }} w={{ startup.switch_w }} l={{ startup.switch_l }} nf=1
XMS_KICK PBIAS N1 VSS VSS sky130_fd_pr__{{ startup.switch_dev }} w={{ startup.switch_w }} l={{ startup.switch_l }} nf=1
.ends
