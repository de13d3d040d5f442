* garvis gap: bitcell DRV from both written states and the DRVs of one canary set at the lowest VCTRL
{{ header }}
{% from "macros.j2" import writer, canary with context %}
* one supply for each cell, so that every cell is bisected in the same transients. The sources are
* Norton pairs through 1 ohm: with abstol at 1e-20 the branch currents of voltage sources never
* converged in the first picoseconds of the transient
{% include "gap_cells.j2" %}
{% set settle_fast = true %}
{% include "settle_options.j2" %}

.control
{% set cells = [{"name": "bit", "state": 1}] + canaries %}
{% for pass_state in (1, 0) %}
* PASS WITH THE BITCELL WRITTEN TO {{ pass_state }}
{% if pass_state == 0 %}
alter @vwrite1[pwl] = [ 0 0 1n 0 ]
alter @vwrite0[pwl] = [ 0 1 1n 1 {{ write_release }} 0 ]
* the canaries were searched in the first pass: they wait at the top of their bracket, where they
* hold their state and settle at once, rather than at their last try beside their fold
{% for cell in canaries %}
alter is{{ cell.name }} dc = {{ gap_canary_top_mv / 1000 }}
{% endfor %}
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
