* garvis retention: supply at which each written state of the bitcell is lost, by bisection
{{ header }}
* the supply is a Norton pair through 1 ohm: with abstol at 1e-20 the branch current of a voltage
* source never converged in the long transients
xdut vdd vdd 0 vdd 0 vdd 0 garvis_bitcell
idd 0 vdd {vdd}
rdd vdd 0 1
* the switches write a state during the initial operating point and open over 10 ns; an abrupt
* opening stalled the time step at cold corners
vwrite1 write1 0 pwl(0 1 1n 1 {{ write_release }} 0)
vwrite0 write0 0 0
a1q %vd(write1 0) %gd(vdd xdut.q) writer
a1qb %vd(write1 0) %gd(xdut.qb 0) writer
a0q %vd(write0 0) %gd(xdut.q 0) writer
a0qb %vd(write0 0) %gd(vdd xdut.qb) writer
.model writer aswitch(cntl_off=0 cntl_on=1 r_off={{ open }} r_on={{ tie }} log=TRUE)
.control
{% for state in (1, 0) %}
* STATE {{ state }}
{% if state == 0 %}
alter @vwrite1[pwl] = [ 0 0 1n 0 ]
alter @vwrite0[pwl] = [ 0 1 1n 1 {{ write_release }} 0 ]
{% endif %}
let held_end = {{ retention_top_mv }}
let lost_end = {{ retention_bottom_mv }}
{% for end in ("held_end", "lost_end") %}
let supply = {{ end }} / 1000
alter idd dc = $&supply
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
    alter idd dc = $&supply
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
