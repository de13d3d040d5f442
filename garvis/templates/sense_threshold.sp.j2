* garvis sense offset: one nfet_01v8 of the input pair's size, gate voltage at two drain currents
{{ header }}
vdrain d 0 dc {vdd}
vgate g 0 dc 0
xdevice d g 0 0 sky130_fd_pr__nfet_01v8 w={{ pair.w }} l={{ pair.l }}

.control
dc vgate 0 {{ sweep_top_v }} {{ sweep_step_mv / 1000 }}
let drain_current = -i(vdrain)

* Each record is 'threshold_mV current_uA', and then 'gate_mV' where the evaluation current is given: the
* threshold at a fixed current per square, the current with the gate at the common mode, and the gate voltage
* at which the device draws the evaluation current.
meas dc threshold find v(g) when drain_current={{ current_na * pair.w / pair.l }}n
meas dc common_current find drain_current at={{ common_mode_v }}
let threshold_mv = 1000 * threshold
let current_ua = 1e6 * common_current
{% if evaluation_ua is none %}
echo "$&threshold_mv $&current_ua" >> {{ threshold_record }}
{% else %}
meas dc gate find v(g) when drain_current={{ evaluation_ua }}u
let gate_mv = 1000 * gate
echo "$&threshold_mv $&current_ua $&gate_mv" >> {{ threshold_record }}
{% endif %}
.endc
.end
