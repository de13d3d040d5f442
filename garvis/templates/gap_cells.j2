{#- the cells of bench gap, in the order that sets their mismatch draws: the bitcell and one canary
    set at the lowest VCTRL, each on its own supply, and the switches that write them #}
ictrl 0 vctrl {{ vctrl }}
rctrl vctrl 0 1
xbit sbit sbit 0 sbit 0 sbit 0 garvis_bitcell
isbit 0 sbit {{ gap_bitcell_top_mv / 1000 }}
rsbit sbit 0 1
{% for cell in canaries %}
{{ canary(cell.name, cell.state, "vctrl", gap_canary_top_mv) }}
{% endfor %}

* the switches write each cell during the initial operating point and open over 10 ns; an abrupt
* opening stalled the time step at cold corners
vwritec writec 0 pwl(0 1 1n 1 {{ write_release }} 0)
vwrite1 write1 0 pwl(0 1 1n 1 {{ write_release }} 0)
vwrite0 write0 0 0
{{ writer("bit1q", "write1", "sbit", "xbit.q") }}
{{ writer("bit1qb", "write1", "xbit.qb", "0") }}
{{ writer("bit0q", "write0", "xbit.q", "0") }}
{{ writer("bit0qb", "write0", "sbit", "xbit.qb") }}
