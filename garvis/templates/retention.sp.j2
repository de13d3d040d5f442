* garvis retention: supply at which each written state of the bitcell is lost, by bisection
{% set bl, blb, wl = "{vdd}", "{vdd}", "0" %}
{%- include "cell.j2" %}
* the switches write a state during the initial operating point and open after a nanosecond
vwrite1 write1 0 pwl(0 1 1n 1 1.001n 0)
vwrite0 write0 0 0
s1q vdd xdut.q write1 0 writer
s1qb xdut.qb 0 write1 0 writer
s0q xdut.q 0 write0 0 writer
s0qb vdd xdut.qb write0 0 writer
.model writer sw vt=0.5 vh=0 ron={{ tie }} roff={{ open }}
.control
{% for state in (1, 0) %}
* STATE {{ state }}
{% if state == 0 %}
alter @vwrite1[pwl] = [ 0 0 1n 0 ]
alter @vwrite0[pwl] = [ 0 1 1n 1 1.001n 0 ]
{% endif %}
let held_end = {{ retention_top_mv }}
let lost_end = {{ retention_bottom_mv }}
{% for end in ("held_end", "lost_end") %}
let supply = {{ end }} / 1000
alter vdd dc = $&supply
alter vbl dc = $&supply
alter vblb dc = $&supply
{% filter indent(0) %}{% include "settle.j2" %}{% endfilter %}
let record_mv = {{ end }}
echo "$&record_mv $&held" >> retention_{{ state }}.txt
let held_{{ loop.index }} = held
{% endfor %}
if held_1 & (held_2 = 0)
  let count = 0
  while count < {{ retention_steps }}
    let middle = (held_end + lost_end) / 2
    let supply = middle / 1000
    alter vdd dc = $&supply
    alter vbl dc = $&supply
    alter vblb dc = $&supply
{% filter indent(4, first=True) %}{% include "settle.j2" %}{% endfilter %}
    echo "$&middle $&held" >> retention_{{ state }}.txt
    if held
      let held_end = middle
    else
      let lost_end = middle
    end
    let count = count + 1
  end
end
{% endfor %}
.endc
.end
