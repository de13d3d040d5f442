* garvis hold: butterfly of the bitcell with the wordline low
{% set bl, blb, wl = "{vdd}", "{vdd}", "0" %}
{%- include "cell.j2" %}
{% include "butterfly.j2" %}
.control
{% set prefix = "hold" %}
{%- include "butterfly_control.j2" %}
.endc
.end
