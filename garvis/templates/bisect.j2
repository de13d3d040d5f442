{#- bisection of one supply for each cell of searched (name, state, top, bottom, record), all in the
    same transients; each cell's records go to its record file as 'mV held' lines, bracket ends first #}
{% for cell in searched %}
let high_{{ cell.name }} = {{ cell.top }}
let low_{{ cell.name }} = {{ cell.bottom }}
{% endfor %}
let step = -2
while step < {{ steps }}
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
  echo "$&record_mv $&held" >> {{ cell.record }}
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
