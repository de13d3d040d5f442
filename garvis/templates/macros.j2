{#- a write switch from plus to minus whose conductance follows the control node, 1/tie siemens per volt.
    It is a behavioural source rather than an XSPICE switch, because any XSPICE device makes ngspice
    cut trtol from 7 to 1 and the settle transients then take several times as many steps #}
{% macro writer(name, control, plus, minus) -%}
b{{ name }} {{ plus }} {{ minus }} I = {% if minus == "0" %}V({{ plus }}){% else %}(V({{ plus }}) - V({{ minus }})){% endif %} * V({{ control }}) / {{ tie }}
{%- endmacro %}

{#- a canary with its own Norton supply from supply_mv and the switches that write it, its bitlines
    biased to push the written value towards a flip: BL at the supply for a '0' cell, BLB for a '1' #}
{% macro canary(name, state, control, supply_mv) -%}
{% if state == 0 %}
x{{ name }} s{{ name }} 0 0 {{ control }} s{{ name }} 0 s{{ name }} 0 garvis_canary
{% else %}
x{{ name }} 0 s{{ name }} 0 {{ control }} s{{ name }} 0 s{{ name }} 0 garvis_canary
{% endif %}
is{{ name }} 0 s{{ name }} {{ supply_mv / 1000 }}
rs{{ name }} s{{ name }} 0 1
{{ writer(name ~ "h", "writec", "s" ~ name, "x" ~ name ~ (".qb" if state == 0 else ".q")) }}
{{ writer(name ~ "l", "writec", "x" ~ name ~ (".q" if state == 0 else ".qb"), "0") }}
{%- endmacro %}
