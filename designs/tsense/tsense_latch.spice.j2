* Generated from designs/tsense/tsense_latch.spice.j2 with build/tsense/sizes.toml by designs/tsense/build.py.
* tsense_latch: NAND SR latch set by SETB and reset by RESETB, both asserted low; Q and OUT high once set.
.subckt tsense_latch VDD VSS SETB RESETB Q QB OUT
{%- set c = latch %}
{%- macro model(dev) %}sky130_fd_pr__{{ dev }}{% endmacro %}
{%- macro size(w) %}w={{ w }} l={{ c.l }} nf=1{% endmacro %}

* NAND gate of X from SETB and Y, and of Y from RESETB and X; the held input's nfet sits next to the output
{%- for node, input, other, stack, part in (("X", "SETB", "Y", "NX", c.nand_x), ("Y", "RESETB", "X", "NY", c.nand_y)) %}
XM{{ node }}_P_INPUT {{ node }} {{ input }} VDD VDD {{ model(c.pdev) }} {{ size(part.p) }}
XM{{ node }}_P_HOLD {{ node }} {{ other }} VDD VDD {{ model(c.pdev) }} {{ size(part.p) }}
XM{{ node }}_N_HOLD {{ node }} {{ other }} {{ stack }} VSS {{ model(c.ndev) }} {{ size(part.n) }}
XM{{ node }}_N_INPUT {{ stack }} {{ input }} VSS VSS {{ model(c.ndev) }} {{ size(part.n) }}
{%- endfor %}

* inverters: Q and OUT from Y, QB from X
{%- for node, input, part in (("Q", "Y", c.q), ("QB", "X", c.qb), ("OUT", "Y", c.out)) %}
XM{{ node }}_P {{ node }} {{ input }} VDD VDD {{ model(c.pdev) }} {{ size(part.p) }}
XM{{ node }}_N {{ node }} {{ input }} VSS VSS {{ model(c.ndev) }} {{ size(part.n) }}
{%- endfor %}
.ends
