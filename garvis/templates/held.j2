{#- held-state test: settle from the written state, then Q against QB by sign; leaves 'held' in the const plot #}
tran {{ tran_step }} {{ tran_stop }}
let last = length(time) - 1
let split = v(xdut.q)[last] - v(xdut.qb)[last]
set split_text = "$&split"
setplot const
destroy all
let held = $split_text gt 0
