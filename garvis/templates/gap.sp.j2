* garvis gap: bitcell DRV from both written states and the DRVs of one canary set at the lowest VCTRL
{{ header }}
* one supply for each cell, so that every cell is bisected in the same transients. The sources are
* Norton pairs through 1 ohm: with abstol at 1e-20 the branch currents of voltage sources never
* converged in the first picoseconds of the transient
ictrl 0 vctrl {{ vctrl }}
rctrl vctrl 0 1
xbit sbit sbit 0 sbit 0 sbit 0 garvis_bitcell
isbit 0 sbit {{ gap_bitcell_top_mv / 1000 }}
rsbit sbit 0 1
{% for cell in canaries %}
{% if cell.state == 0 %}
x{{ cell.name }} s{{ cell.name }} 0 0 vctrl s{{ cell.name }} 0 s{{ cell.name }} 0 garvis_canary
{% else %}
x{{ cell.name }} 0 s{{ cell.name }} 0 vctrl s{{ cell.name }} 0 s{{ cell.name }} 0 garvis_canary
{% endif %}
is{{ cell.name }} 0 s{{ cell.name }} {{ gap_canary_top_mv / 1000 }}
rs{{ cell.name }} s{{ cell.name }} 0 1
{% endfor %}

* the switches write each cell during the initial operating point and open over 10 ns; an abrupt
* opening stalled the time step at cold corners
vwritec writec 0 pwl(0 1 1n 1 {{ write_release }} 0)
vwrite1 write1 0 pwl(0 1 1n 1 {{ write_release }} 0)
vwrite0 write0 0 0
abit1q %vd(write1 0) %gd(sbit xbit.q) writer
abit1qb %vd(write1 0) %gd(xbit.qb 0) writer
abit0q %vd(write0 0) %gd(xbit.q 0) writer
abit0qb %vd(write0 0) %gd(sbit xbit.qb) writer
{% for cell in canaries %}
a{{ cell.name }}h %vd(writec 0) %gd(s{{ cell.name }} x{{ cell.name }}.{{ "qb" if cell.state == 0 else "q" }}) writer
a{{ cell.name }}l %vd(writec 0) %gd(x{{ cell.name }}.{{ "q" if cell.state == 0 else "qb" }} 0) writer
{% endfor %}
.model writer aswitch(cntl_off=0 cntl_on=1 r_off={{ open }} r_on={{ tie }} log=TRUE)

.control
{% set cells = [{"name": "bit", "state": 1}] + canaries %}
{% for pass_state in (1, 0) %}
* PASS WITH THE BITCELL WRITTEN TO {{ pass_state }}
{% if pass_state == 0 %}
alter @vwrite1[pwl] = [ 0 0 1n 0 ]
alter @vwrite0[pwl] = [ 0 1 1n 1 {{ write_release }} 0 ]
{% endif %}
{% set searched = cells if pass_state == 1 else [{"name": "bit", "state": 0}] %}
{% for cell in searched %}
{% set kind = "bitcell" if cell.name == "bit" else "canary" %}
let high_{{ cell.name }} = {{ SETTINGS["gap_" ~ kind ~ "_top_mv"] }}
let low_{{ cell.name }} = {{ SETTINGS["gap_" ~ kind ~ "_bottom_mv"] }}
{% endfor %}
let step = -2
while step < {{ gap_steps }}
{% for cell in searched %}
  if step = -2
    let try_{{ cell.name }} = high_{{ cell.name }}
  else
    if step = -1
      let try_{{ cell.name }} = low_{{ cell.name }}
    else
      let try_{{ cell.name }} = (high_{{ cell.name }} + low_{{ cell.name }}) / 2
    end
  end
  let supply = try_{{ cell.name }} / 1000
  alter is{{ cell.name }} dc = $&supply
{% endfor %}
  tran {{ retention_step }} {{ retention_stop }} 0 {{ retention_max_step }}
{% for cell in searched %}
  let separation = v(x{{ cell.name }}.q) - v(x{{ cell.name }}.qb)
  meas tran early_{{ cell.name }} find separation at={{ retention_check }}
  let last = length(time) - 1
  let split = separation[last]
  set split_{{ cell.name }} = "$&split"
  set early_text_{{ cell.name }} = "$&early_{{ cell.name }}"
{% endfor %}
  setplot const
  destroy all
{% for cell in searched %}
  let sense = {{ cell.state }} * 2 - 1
  let supply = try_{{ cell.name }} / 1000
  let held = (sense * $split_{{ cell.name }} gt {{ retention_floor }} * supply) & (sense * $split_{{ cell.name }} ge {{ retention_keep }} * sense * $early_text_{{ cell.name }})
  let record_mv = try_{{ cell.name }}
  echo "$&record_mv $&held" >> gap_{{ cell.name }}{{ "_" ~ cell.state if cell.name == "bit" else "" }}.txt
  if step ge 0
    if held
      let high_{{ cell.name }} = try_{{ cell.name }}
    else
      let low_{{ cell.name }} = try_{{ cell.name }}
    end
  end
{% endfor %}
  let step = step + 1
end
{% endfor %}
.endc
.end
