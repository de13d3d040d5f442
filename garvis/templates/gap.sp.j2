* garvis gap: bitcell DRV from both written states and the DRVs of one canary set at the lowest VCTRL
{{ header }}
* one supply for each cell, so that every cell is bisected in the same transients
vctrl vctrl 0 {{ vctrl }}
xbit sbit sbit 0 sbit 0 sbit 0 garvis_bitcell
vsbit sbit 0 {{ gap_top_mv / 1000 }}
{% for cell in canaries %}
{% if cell.state == 0 %}
x{{ cell.name }} s{{ cell.name }} 0 0 vctrl s{{ cell.name }} 0 s{{ cell.name }} 0 garvis_canary
{% else %}
x{{ cell.name }} 0 s{{ cell.name }} 0 vctrl s{{ cell.name }} 0 s{{ cell.name }} 0 garvis_canary
{% endif %}
vs{{ cell.name }} s{{ cell.name }} 0 {{ gap_top_mv / 1000 }}
{% endfor %}

* the switches write each cell during the initial operating point and open after a nanosecond
vwritec writec 0 pwl(0 1 1n 1 1.001n 0)
vwrite1 write1 0 pwl(0 1 1n 1 1.001n 0)
vwrite0 write0 0 0
sbit1q sbit xbit.q write1 0 writer
sbit1qb xbit.qb 0 write1 0 writer
sbit0q xbit.q 0 write0 0 writer
sbit0qb sbit xbit.qb write0 0 writer
{% for cell in canaries %}
s{{ cell.name }}h s{{ cell.name }} x{{ cell.name }}.{{ "qb" if cell.state == 0 else "q" }} writec 0 writer
s{{ cell.name }}l x{{ cell.name }}.{{ "q" if cell.state == 0 else "qb" }} 0 writec 0 writer
{% endfor %}
.model writer sw vt=0.5 vh=0 ron={{ tie }} roff={{ open }}

.control
{% set cells = [{"name": "bit", "state": 1}] + canaries %}
{% for pass_state in (1, 0) %}
* PASS WITH THE BITCELL WRITTEN TO {{ pass_state }}
{% if pass_state == 0 %}
alter @vwrite1[pwl] = [ 0 0 1n 0 ]
alter @vwrite0[pwl] = [ 0 1 1n 1 1.001n 0 ]
{% endif %}
{% set searched = cells if pass_state == 1 else [{"name": "bit", "state": 0}] %}
{% for cell in searched %}
let high_{{ cell.name }} = {{ gap_top_mv }}
let low_{{ cell.name }} = {{ gap_bottom_mv }}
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
  alter vs{{ cell.name }} dc = $&supply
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
