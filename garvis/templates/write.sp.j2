* garvis write: bitline voltage at which Q = 1 flips with the wordline high
{% set bl, blb, wl = "{vdd}", "{vdd}", "{vdd}" %}
{%- include "cell.j2" %}
.ic v(xdut.q)={vdd} v(xdut.qb)=0
.control
let supply = @vdd[dc]
let held_end = supply
let lost_end = 0

* BRACKET
alter vbl dc = $&held_end
{% include "held.j2" %}
let held_top = held
let record_mv = 1000 * held_end
echo "$&record_mv $&held" >> {{ records }}
alter vbl dc = $&lost_end
{% include "held.j2" %}
let held_bottom = held
let record_mv = 1000 * lost_end
echo "$&record_mv $&held" >> {{ records }}

* BISECTION
if held_top & (held_bottom = 0)
  let count = 0
  while count < {{ steps }}
    let middle = (held_end + lost_end) / 2
    alter vbl dc = $&middle
{% filter indent(4, first=True) %}{% include "held.j2" %}{% endfilter %}
    let record_mv = 1000 * middle
    echo "$&record_mv $&held" >> {{ records }}
    if held
      let held_end = middle
    else
      let lost_end = middle
    end
    let count = count + 1
  end
end
.endc
.end
