* garvis leakage_devices: the bitcell's leaking devices alone, biased as in a cell holding a 0 at the rails
{{ header }}
{% set supply = "%g" | format(supply_mv / 1000) %}
{% set supply_nodes = devices | map(attribute="supply") | sum(start=[]) %}
{% set bitline_nodes = devices | map(attribute="bitline") | sum(start=[]) %}
* the supply is the deck's ground, as in bench leakage, and each terminal on it has a 0 V source of its own
vss vss 0 -{{ supply }}
{% for device in devices %}

{{ device.line }}
{% for node in device.supply + device.bitline %}
v{{ node }} {{ node }} 0 0
{% endfor %}
{% endfor %}
.control
op
let current_pa = -1e12 * ({% for node in supply_nodes %}i(v{{ node }}){{ " + " if not loop.last }}{% endfor %})
let bitline_pa = -1e12 * ({% for node in bitline_nodes %}i(v{{ node }}){{ " + " if not loop.last }}{% endfor %})
let power_pw = {{ supply }} * (current_pa + bitline_pa)
echo "current_pa = $&current_pa"
echo "bitline_pa = $&bitline_pa"
echo "power_pw = $&power_pw"
.endc
.end
