{#- settle transients: Gear's method, because the trapezoidal rule rings by a few millivolts around a
    cell's one equilibrium at steps of tens of seconds; trtol at 1, because near a fold the looser
    default let the truncation error carry a held cell over its saddle (tt_27, set 0: a false flip
    3.4 mV above the fold).
    A bench that sets settle_fast (the sign-off benches gap and canary) also lowers the floor of the
    truncation error test and lets ngspice skip devices whose voltages have not moved. With abstol at
    1e-20 a settled cell's step stops near (trtol * reltol * chgtol / abstol)^(1/3) = 10 s, so every
    settle took about 1000 steps however quiet the cells were; abstol here only sets that floor and
    the current tolerance of Newton's test, which the standby currents of 1e-18 A and more still
    meet. The second method (bench confirm) and bench retention keep the former settings. #}
.option method=gear trtol={{ retention_trtol }} reltol={{ retention_reltol }}
{% if settle_fast is defined and settle_fast %}
.option abstol={{ settle_abstol }} bypass=1
{% endif %}
