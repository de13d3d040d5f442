* garvis pattern: 16 cycles of writes and reads on the extracted {{ array }}, periphery of kit devices
.include {{ header_path }}
.include {{ netlist_path }}
* the deck's own options: at the retention benches' gmin=1e-18 abstol=1e-20 a row transient stopped at its
* first time point (fourth review, finding 18)
.option {{ options }}
.option klu

vdd vdd 0 {{ supply }}
xdut {% for c in range(columns) %}bl{{ c }} {% endfor %}{% for c in range(columns) %}blb{{ c }} {% endfor %}{% for r in range(rows) %}wl{{ r }} {% endfor %}vdd 0 {{ array }}

* COLUMNS: a PMOS precharge pair with an equaliser, and a write driver of two series NMOS on each bitline
{% set pre, eq, wr = periphery["precharge"], periphery["equaliser"], periphery["write"] %}
{% for c in range(columns) %}
xpbl{{ c }} bl{{ c }} pre_b vdd vdd sky130_fd_pr__pfet_01v8 w={{ pre.w }} l={{ pre.l }}
xpblb{{ c }} blb{{ c }} pre_b vdd vdd sky130_fd_pr__pfet_01v8 w={{ pre.w }} l={{ pre.l }}
xeq{{ c }} bl{{ c }} pre_b blb{{ c }} vdd sky130_fd_pr__pfet_01v8 w={{ eq.w }} l={{ eq.l }}
xebl{{ c }} bl{{ c }} enable wbl{{ c }} 0 sky130_fd_pr__nfet_01v8 w={{ wr.w }} l={{ wr.l }}
xdbl{{ c }} wbl{{ c }} zero_{{ c }} 0 0 sky130_fd_pr__nfet_01v8 w={{ wr.w }} l={{ wr.l }}
xeblb{{ c }} blb{{ c }} enable wblb{{ c }} 0 sky130_fd_pr__nfet_01v8 w={{ wr.w }} l={{ wr.l }}
xdblb{{ c }} wblb{{ c }} one_{{ c }} 0 0 sky130_fd_pr__nfet_01v8 w={{ wr.w }} l={{ wr.l }}
{% endfor %}

* ROWS: each wordline from an inverter whose input is a source
{% set p, n = periphery["wordline_p"], periphery["wordline_n"] %}
{% for r in range(rows) %}
xwp{{ r }} wl{{ r }} in_{{ r }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ p.w }} l={{ p.l }}
xwn{{ r }} wl{{ r }} in_{{ r }} 0 0 sky130_fd_pr__nfet_01v8 w={{ n.w }} l={{ n.l }}
{% endfor %}

* GATE SOURCES: each drives transistor gates only
{% for name, text in sources.items() %}
v{{ name }} {{ name }} 0 {{ text }}
{% endfor %}

* a source on no device, whose corners put a time point at every sense time, where the bitlines slew fast
vsense sense 0 {{ senses }}
rsense sense 0 1

* THE STARTING PATTERN
* The transient starts from these values (uic) rather than from an operating point: at sf_m40 Newton did not
* find the first operating point under the .ic values, and dynamic gmin stepping took over 4 minutes. Every
* piece of the extracted nets that starts at the supply is set here, and all else starts at 0 V.
{% for (r, c), bit in initial.items() %}
.ic v(xdut.xr{{ r }}c{{ c }}_q)={{ supply if bit else 0 }} v(xdut.xr{{ r }}c{{ c }}_qb)={{ 0 if bit else supply }}
{% endfor %}
{% for c in range(columns) %}
.ic v(bl{{ c }})={{ supply }} v(blb{{ c }})={{ supply }} v(wbl{{ c }})=0 v(wblb{{ c }})=0
{% endfor %}
{% for node in high %}
.ic v(xdut.{{ node }})={{ supply }}
{% endfor %}

.control
tran {{ step_ps }}p {{ stop_ps }}p 0 {{ step_ps }}p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
{% for c in range(columns) %}
let bl{{ c }} = v(bl{{ c }})
let blb{{ c }} = v(blb{{ c }})
{% endfor %}
wrdata {{ bitlines_file }}{% for c in range(columns) %} bl{{ c }}{% endfor %}{% for c in range(columns) %} blb{{ c }}{% endfor %}

{% for r in accessed %}
let near{{ r }} = v(wl{{ r }})
let far{{ r }} = v(xdut.{{ far_nodes[r] }})
{% endfor %}
wrdata {{ wordlines_file }}{% for r in accessed %} near{{ r }}{% endfor %}{% for r in accessed %} far{{ r }}{% endfor %}

{% for r in written %}
let split{{ r }} = v(xdut.xr{{ r }}c{{ columns - 1 }}_q) - v(xdut.xr{{ r }}c{{ columns - 1 }}_qb)
{% endfor %}
wrdata {{ writes_file }}{% for r in written %} split{{ r }}{% endfor %}


* every storage node at the end
let last = length(time) - 1
{% for (r, c) in initial %}
let q = v(xdut.xr{{ r }}c{{ c }}_q)[last]
let qb = v(xdut.xr{{ r }}c{{ c }}_qb)[last]
echo "xr{{ r }}c{{ c }} $&q $&qb" >> {{ cells_file }}
{% endfor %}
rusage all
.endc
.end
