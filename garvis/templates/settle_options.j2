{#- settle transients: Gear's method, because the trapezoidal rule rings by a few millivolts around a
    cell's one equilibrium at steps of tens of seconds; trtol at 1, because near a fold the looser
    default let the truncation error carry a held cell over its saddle (tt_27, set 0: a false flip
    3.4 mV above the fold) #}
.option method=gear trtol={{ retention_trtol }} reltol={{ retention_reltol }}
