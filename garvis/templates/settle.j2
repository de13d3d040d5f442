{#- held-state test at low supply: settle from the written state, then Q against QB by sign. A balanced cell
    below its DRV slides to its one equilibrium on Q = QB instead of flipping, so a split that ends near
    zero or is still shrinking late in the run counts as lost #}
tran {{ retention_step }} {{ retention_stop }} 0 {{ retention_max_step }}
let separation = v(xdut.q) - v(xdut.qb)
meas tran early find separation at={{ retention_check }}
let last = length(time) - 1
let split = v(xdut.q)[last] - v(xdut.qb)[last]
set split_text = "$&split"
set early_text = "$&early"
setplot const
destroy all
let sense = {{ state }} * 2 - 1
let held = (sense * $split_text gt {{ retention_floor }} * supply) & (sense * $split_text ge {{ retention_keep }} * sense * $early_text)
