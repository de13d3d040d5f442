* garvis confirm: one cell's retention boundary searched alone in a narrow bracket with long settles
{{ header }}
{% from "macros.j2" import writer, canary with context %}
{% if layout == "gap" %}
* the cells of bench gap, so that a seed draws the same mismatch; every cell but the searched one
* stays unpowered
{% include "gap_cells.j2" %}
{% else %}
ictrl 0 vctrl {{ vctrl }}
rctrl vctrl 0 1
{{ canary(cell, state, "vctrl", top) }}
vwritec writec 0 pwl(0 1 1n 1 {{ write_release }} 0)
{% endif %}
{% set retention_reltol = confirm_reltol %}
{% include "settle_options.j2" %}

.control
{% if layout == "gap" %}
{% for other in ["bit"] + canaries | map(attribute="name") | list if other != cell %}
alter is{{ other }} dc = 0
{% endfor %}
{% endif %}
{% set retention_stop, retention_check, retention_max_step = confirm_stop, confirm_check, confirm_max_step %}
{% set searched = [{"name": cell, "state": state, "record": "confirm.txt", "top": top, "bottom": bottom}] %}
{% set steps = confirm_steps %}
{% include "bisect.j2" %}
.endc
.end
