* garvis gap: bitcell DRV from both written states and the DRVs of one canary set at the lowest VCTRL
{{ header }}
* one supply for each cell, so that every cell is bisected in the same transients. The sources are
* Norton pairs through 1 ohm: with abstol at 1e-20 the branch currents of voltage sources never
* converged in the first picoseconds of the transient
ictrl 0 vctrl {{ vctrl }}
rctrl vctrl 0 1
xbit sbit sbit 0 sbit 0 sbit 0 garvis_bitcell
isbit 0 sbit {{ gap_bitcell_top_mv / 1000 }}
rsbit sbit 0 1
{% for cell in canaries %}
{% if cell.state == 0 %}
x{{ cell.name }} s{{ cell.name }} 0 0 vctrl s{{ cell.name }} 0 s{{ cell.name }} 0 garvis_canary
{% else %}
x{{ cell.name }} 0 s{{ cell.name }} 0 vctrl s{{ cell.name }} 0 s{{ cell.name }} 0 garvis_canary
{% endif %}
is{{ cell.name }} 0 s{{ cell.name }} {{ gap_canary_top_mv / 1000 }}
rs{{ cell.name }} s{{ cell.name }} 0 1
{% endfor %}

* the switches write each cell during the initial operating point and open over 10 ns; an abrupt
* opening stalled the time step at cold corners
vwritec writec 0 pwl(0 1 1n 1 {{ write_release }} 0)
vwrite1 write1 0 pwl(0 1 1n 1 {{ write_release }} 0)
vwrite0 write0 0 0
abit1q %vd(write1 0) %gd(sbit xbit.q) writer
abit1qb %vd(write1 0) %gd(xbit.qb 0) writer
abit0q %vd(write0 0) %gd(xbit.q 0) writer
abit0qb %vd(write0 0) %gd(sbit xbit.qb) writer
{% for cell in canaries %}
a{{ cell.name }}h %vd(writec 0) %gd(s{{ cell.name }} x{{ cell.name }}.{{ "qb" if cell.state == 0 else "q" }}) writer
a{{ cell.name }}l %vd(writec 0) %gd(x{{ cell.name }}.{{ "q" if cell.state == 0 else "qb" }} 0) writer
{% endfor %}
.model writer aswitch(cntl_off=0 cntl_on=1 r_off={{ open }} r_on={{ tie }} log=TRUE)

.control
{% set cells = [{"name": "bit", "state": 1}] + canaries %}
{% for pass_state in (1, 0) %}
* PASS WITH THE BITCELL WRITTEN TO {{ pass_state }}
{% if pass_state == 0 %}
alter @vwrite1[pwl] = [ 0 0 1n 0 ]
alter @vwrite0[pwl] = [ 0 1 1n 1 {{ write_release }} 0 ]
{% endif %}
{% set searched = [] %}
{% for cell in cells if pass_state == 1 or cell.name == "bit" %}
{% set kind = "bitcell" if cell.name == "bit" else "canary" %}
{% set state = pass_state if cell.name == "bit" else cell.state %}
{% set record = "gap_bit_" ~ pass_state ~ ".txt" if cell.name == "bit" else "gap_" ~ cell.name ~ ".txt" %}
{% set searched = searched.append({"name": cell.name, "state": state, "record": record,
    "top": SETTINGS["gap_" ~ kind ~ "_top_mv"], "bottom": SETTINGS["gap_" ~ kind ~ "_bottom_mv"]}) or searched %}
{% endfor %}
{% set steps = gap_steps %}
{% include "bisect.j2" %}
{% endfor %}
.endc
.end
