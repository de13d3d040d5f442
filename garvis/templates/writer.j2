{#- a write switch from plus to minus whose conductance follows the control node, 1/tie siemens per volt.
    It is a behavioural source rather than an XSPICE switch, because any XSPICE device makes ngspice
    cut trtol from 7 to 1 and the settle transients then take several times as many steps #}
{% macro writer(name, control, plus, minus) -%}
b{{ name }} {{ plus }} {{ minus }} I = {% if minus == "0" %}V({{ plus }}){% else %}(V({{ plus }}) - V({{ minus }})){% endif %} * V({{ control }}) / {{ tie }}
{%- endmacro %}
