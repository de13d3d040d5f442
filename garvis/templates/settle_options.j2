{#- settle transients: Gear's method, because the trapezoidal rule rings by a few millivolts around a
    cell's one equilibrium at steps of tens of seconds; trtol at 1, because near a fold the looser
    default let the truncation error carry a held cell over its saddle (tt_27, set 0: a false flip
    3.4 mV above the fold).
    A bench that sets settle_fast (the sign-off benches gap and canary) also changes three settings.
    abstol, the floor of ngspice's truncation error test, goes from 1e-20 to 1e-24: with 1e-20 a
    settled cell's step stopped at (trtol * reltol * chgtol / abstol)^(1/3) = 10 s, so every 1e4 s
    settle took about 1000 steps however quiet its cells were, and at 1e-24 that bound is 215 s.
    vntol, the absolute voltage tolerance of Newton's test, goes from 1 uV to 0.1 mV, which is
    reltol's share of a 100 mV node and a nineteenth of the search step: a canary whose VVDD had
    collapsed, with both storage nodes near 10 mV, otherwise kept Newton chasing microvolt jitter
    and the steps cycling with rejections to the end of the settle (ss_m40). bypass lets ngspice
    skip devices whose voltages have not moved. Bench retention and the second method, bench
    confirm, keep all three at their former values, and the agreement tests compare the two. #}
.option method=gear trtol={{ retention_trtol }} reltol={{ retention_reltol }}
{% if settle_fast is defined and settle_fast %}
.option abstol={{ settle_abstol }} vntol={{ settle_vntol }} bypass=1
{% endif %}
