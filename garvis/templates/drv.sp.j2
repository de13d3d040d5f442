* garvis drv: signed hold SNM of the bitcell on a grid of supplies
{% set bl, blb, wl = "{vdd}", "{vdd}", "0" %}
{%- include "cell.j2" %}
{% include "butterfly.j2" %}
.control
let supply_mv = {{ drv_top_mv }}
while supply_mv ge {{ drv_bottom_mv }}
  let supply = supply_mv / 1000
  let sweep_step = supply / {{ drv_points }}
  alter vdd dc = $&supply
  alter vbl dc = $&supply
  alter vblb dc = $&supply
  set tag = "$&supply_mv"
  alter rfq = {{ tie }}
  dc vfq 0 $&supply $&sweep_step
  wrdata drv_{$tag}_q.txt v(xdut.qb)
  alter rfq = {{ open }}
  alter rfqb = {{ tie }}
  dc vfqb 0 $&supply $&sweep_step
  wrdata drv_{$tag}_qb.txt v(xdut.q)
  alter rfqb = {{ open }}
  setplot const
  destroy all
  let supply_mv = supply_mv - {{ drv_step_mv }}
end
.endc
.end
