* garvis array leakage: standby current of the extracted {{ array }} holding a checkerboard
.include {{ header_path }}
.include {{ netlist_path }}
* The array's supply is the deck's ground and VSS sits at minus the supply, as in the bitcell's leakage
* bench: near the supply a node's voltage is held only to a part in 1e16 of it, which in the kit's 50 ohm
* body resistors reads as some 1e-18 A a device.
.option klu

vdd vdd 0 0
vss vss 0 -{{ supply }}
* standby: every bitline at the supply through one 0 V source, every wordline on VSS
vbitlines bitlines 0 0
xdut {% for c in range(2 * columns) %}bitlines {% endfor %}{% for r in range(rows) %}vss {% endfor %}vdd vss {{ array }}

* WRITTEN STATES
{% for (r, c), bit in pattern.items() %}
.nodeset v(xdut.xr{{ r }}c{{ c }}_q)={{ 0 if bit else "-" ~ supply }} v(xdut.xr{{ r }}c{{ c }}_qb)={{ "-" ~ supply if bit else 0 }}
{% endfor %}

* only the nets that the post reads are kept
.save i(vdd) i(vbitlines)
{% for (r, c) in pattern %}
.save v(xdut.xr{{ r }}c{{ c }}_q) v(xdut.xr{{ r }}c{{ c }}_qb)
{% endfor %}

.control
op
let supply_current = -i(vdd)
let bitline_current = -i(vbitlines)
echo "supply_a $&supply_current" > {{ currents_file }}
echo "bitline_a $&bitline_current" >> {{ currents_file }}
{% for (r, c) in pattern %}
let q = v(xdut.xr{{ r }}c{{ c }}_q) + {{ supply }}
let qb = v(xdut.xr{{ r }}c{{ c }}_qb) + {{ supply }}
echo "xr{{ r }}c{{ c }} $&q $&qb" >> {{ cells_file }}
{% endfor %}
.endc
.end
