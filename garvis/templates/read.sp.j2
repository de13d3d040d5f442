* garvis read: butterfly of the bitcell with the wordline and both bitlines high, and the read current
{% set bl, blb, wl = "{vdd}", "{vdd}", "{vdd}" %}
{%- include "cell.j2" %}
{% include "butterfly.j2" %}
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.control
{% set prefix = "read" %}
{%- include "butterfly_control.j2" %}

* READ CURRENT
tran {{ tran_step }} {{ tran_stop }}
let last = length(time) - 1
let split = v(xdut.qb)[last] - v(xdut.q)[last]
if split gt 0
  let current_ua = -1e6 * i(vbl)[last]
  echo "current_ua = $&current_ua"
else
  echo "read current not measured: the cell lost Q = 0 with the wordline high"
end
.endc
.end
