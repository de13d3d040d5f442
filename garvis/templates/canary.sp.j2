* garvis canary: DRV of each canary set at its VCTRL setting, without mismatch
{{ header }}
{% from "macros.j2" import writer, canary with context %}
* Without mismatch the three replicas of a set are identical, so one replica of a '0' and a '1'
* cell stands for each set. Supplies and gate levels are Norton pairs through 1 ohm, as in gap.
{% set cells = [] %}
{% for setting in vctrl_settings %}
{% set set_index = loop.index0 %}
ictrl{{ set_index }} 0 vctrl{{ set_index }} {{ setting }}
rctrl{{ set_index }} vctrl{{ set_index }} 0 1
{% for state in (0, 1) %}
{% set name = "k" ~ set_index ~ "c" ~ state %}
{% set cells = cells.append({"name": name, "state": state, "record": "canary_" ~ set_index ~ "_" ~ state ~ ".txt",
    "top": canary_top_mv, "bottom": canary_bottom_mv}) or cells %}
{{ canary(name, state, "vctrl" ~ set_index, canary_top_mv) }}
{% endfor %}
{% endfor %}
vwritec writec 0 pwl(0 1 1n 1 {{ write_release }} 0)
{% set settle_fast = true %}
{% include "settle_options.j2" %}

.control
{% set searched, steps = cells, canary_steps %}
{% include "bisect.j2" %}
.endc
.end
