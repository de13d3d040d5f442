* garvis bitline capacitance: BL{{ column }} of the extracted {{ array }} with the pattern bench's periphery off
.include {{ header_path }}
.include {{ netlist_path }}
.option klu

vdd vdd 0 {{ supply }}
xdut {% for c in range(columns) %}bl{{ c }} {% endfor %}{% for c in range(columns) %}blb{{ c }} {% endfor %}{% for r in range(rows) %}0 {% endfor %}vdd 0 {{ array }}

* every other bitline held at the supply, and this one driven by the AC source alone
vac bl{{ column }} 0 dc {{ supply }} ac 1
{% for c in range(columns) %}
{% if c != column %}
vbl{{ c }} bl{{ c }} vdd 0
{% endif %}
vblb{{ c }} blb{{ c }} vdd 0
{% endfor %}

* the periphery on this bitline, off: precharge gates high, write drivers disabled
{% set pre, eq, wr = periphery["precharge"], periphery["equaliser"], periphery["write"] %}
xpbl bl{{ column }} vdd vdd vdd sky130_fd_pr__pfet_01v8 w={{ pre.w }} l={{ pre.l }}
xeq bl{{ column }} vdd blb{{ column }} vdd sky130_fd_pr__pfet_01v8 w={{ eq.w }} l={{ eq.l }}
xebl bl{{ column }} 0 wbl 0 sky130_fd_pr__nfet_01v8 w={{ wr.w }} l={{ wr.l }}
xdbl wbl 0 0 0 sky130_fd_pr__nfet_01v8 w={{ wr.w }} l={{ wr.l }}

* WRITTEN STATES
{% for (r, c), bit in pattern.items() %}
.nodeset v(xdut.xr{{ r }}c{{ c }}_q)={{ supply if bit else 0 }} v(xdut.xr{{ r }}c{{ c }}_qb)={{ 0 if bit else supply }}
{% endfor %}
.save i(vac)

.control
ac lin 1 {{ frequency }} {{ frequency }}
let capacitance_f = imag(i(vac)) / (2 * pi * {{ frequency }})
let capacitance_f = abs(capacitance_f)
echo "capacitance_f $&capacitance_f" > {{ result_file }}
.endc
.end
