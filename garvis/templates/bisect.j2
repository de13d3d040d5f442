{#- bisection of one supply for each cell of searched (name, state, top, bottom, record), all in the
    same transients. Each cell is settled from its written state and judged alone by the held-state
    rule of garvis.measure.held; its records go to its record file as 'mV held Q QB Q_early QB_early'
    lines, bracket ends first #}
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
{% for node in ("q", "qb") %}
  meas tran early_{{ node }}_{{ cell.name }} find v(x{{ cell.name }}.{{ node }}) at={{ retention_check }}
  set early_{{ node }}_text_{{ cell.name }} = "$&early_{{ node }}_{{ cell.name }}"
  let settled = v(x{{ cell.name }}.{{ node }})[length(time) - 1]
  set {{ node }}_{{ cell.name }} = "$&settled"
{% endfor %}
{% endfor %}
  setplot const
  destroy all
{% for cell in searched %}
  let sense = {{ cell.state }} * 2 - 1
  let higher = ($q_{{ cell.name }} + $qb_{{ cell.name }} + abs($q_{{ cell.name }} - $qb_{{ cell.name }})) / 2
  let share = sense * ($q_{{ cell.name }} - $qb_{{ cell.name }}) / higher
  let early_higher = ($early_q_text_{{ cell.name }} + $early_qb_text_{{ cell.name }} + abs($early_q_text_{{ cell.name }} - $early_qb_text_{{ cell.name }})) / 2
  let early_share = sense * ($early_q_text_{{ cell.name }} - $early_qb_text_{{ cell.name }}) / early_higher
  let held = (share gt {{ retention_ratio }}) & (higher gt {{ retention_level_mv / 1000 }}) & (share ge {{ retention_keep }} * early_share)
  let record_mv = try_{{ cell.name }}
  echo "$&record_mv $&held $q_{{ cell.name }} $qb_{{ cell.name }} $early_q_text_{{ cell.name }} $early_qb_text_{{ cell.name }}" >> {{ cell.record }}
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
