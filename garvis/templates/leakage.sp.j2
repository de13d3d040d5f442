* garvis leakage: standby currents of the bitcell holding a 0, from its supply and its bitlines
{{ header }}
{% from "macros.j2" import writer with context %}
{% set supply = "%g" | format(supply_mv / 1000) %}
{% set half = "%g" | format(supply_mv / 2000) %}
* The cell supply is the deck's ground and VSS sits at minus the supply. The kit's devices reach their
* bodies through 50 ohm resistors, and a double holds a voltage near the supply only to about 1e-16 of
* it, which in those resistors is some 1e-18 A. With VSS at ground, at ss_m40 and 200 mV, the supply
* current read 5% high, and the n-well's on a source of its own 24 times what the devices report; with
* the supply at 0 V every source current agrees with the devices' own to five digits.
xdut bl blb vss vdd vss vdd vss garvis_bitcell

* supply and bitlines, each through its own 0 V source
vdd vdd 0 0
vbl bl 0 0
vblb blb 0 0
vss vss 0 -{{ supply }}

* The switches write Q = 0 during the initial operating point and open over 10 ns, and the cell then
* settles as in the retention benches. A .nodeset alone is not enough: at tt_m40 and 1.8 V the operating
* point went through gmin stepping and landed on the metastable point, Q = QB = 0.79 V.
vwrite write 0 pwl(0 1 1n 1 {{ write_release }} 0)
{{ writer("q", "write", "xdut.q", "vss") }}
{{ writer("qb", "write", "vdd", "xdut.qb") }}
{% include "settle_options.j2" %}
.control
tran {{ retention_step }} {{ retention_stop }} 0 {{ retention_max_step }}
let last = length(time) - 1
let q_v = v(xdut.q)[last] + {{ supply }}
let qb_v = v(xdut.qb)[last] + {{ supply }}
echo "storage nodes above VSS: Q $&q_v V, QB $&qb_v V"

* HELD STATE
let split = qb_v - q_v
if split gt {{ half }}
  let current_pa = -1e12 * i(vdd)[last]
  let bitline_pa = -1e12 * (i(vbl)[last] + i(vblb)[last])
  let power_pw = {{ supply }} * (current_pa + bitline_pa)
  echo "current_pa = $&current_pa"
  echo "bitline_pa = $&bitline_pa"
  echo "power_pw = $&power_pw"
else
  echo "leakage not measured: the split is under half the supply, so the cell lost its written state"
end
.endc
.end
