* garvis retention: supply at which each written state of the bitcell is lost, by bisection
{{ header }}
{% from "macros.j2" import writer, canary with context %}
* the supply is a Norton pair through 1 ohm: with abstol at 1e-20 the branch current of a voltage
* source never converged in the long transients
xdut sdut sdut 0 sdut 0 sdut 0 garvis_bitcell
isdut 0 sdut {{ retention_top_mv / 1000 }}
rsdut sdut 0 1
* the switches write a state during the initial operating point and open over 10 ns; an abrupt
* opening stalled the time step at cold corners
vwrite1 write1 0 pwl(0 1 1n 1 {{ write_release }} 0)
vwrite0 write0 0 0
{{ writer("1q", "write1", "sdut", "xdut.q") }}
{{ writer("1qb", "write1", "xdut.qb", "0") }}
{{ writer("0q", "write0", "xdut.q", "0") }}
{{ writer("0qb", "write0", "sdut", "xdut.qb") }}
{% include "settle_options.j2" %}
.control
{% for state in (1, 0) %}
* STATE {{ state }}
{% if state == 0 %}
alter @vwrite1[pwl] = [ 0 0 1n 0 ]
alter @vwrite0[pwl] = [ 0 1 1n 1 {{ write_release }} 0 ]
{% endif %}
{% set searched = [{"name": "dut", "state": state, "record": "retention_" ~ state ~ ".txt",
    "top": retention_top_mv, "bottom": retention_bottom_mv}] %}
{% set steps = retention_steps %}
{% include "bisect.j2" %}
{% endfor %}
.endc
.end
