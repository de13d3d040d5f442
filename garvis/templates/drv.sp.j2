* garvis drv: signed hold SNM of the bitcell on a grid of supplies
{{ header }}
* Every source is a Norton pair, so that ngspice solves for no branch current. At cold corners near
* the DRV the cell draws about 1e-16 A, and with abstol at 1e-20 the branch currents of voltage
* sources failed the convergence test: at ss_m40 a point of the 120 mV sweep came from the
* transient fallback, 2 mV off its DC solution.
xdut bl blb wl vdd 0 vdd 0 garvis_bitcell

* supplies and bitlines
idd 0 vdd {vdd}
rdd vdd 0 1
ibl 0 bl {vdd}
rbl bl 0 1
iblb 0 blb {vdd}
rblb blb 0 1
rwl wl 0 1

* forced nodes
* V(fq) / tie into the tie resistor holds Q at V(fq), and vfq drives nothing
vfq fq 0 0
vfqb fqb 0 0
gfq 0 xdut.q fq 0 {{ 1 / tie | float }}
gfqb 0 xdut.qb fqb 0 {{ 1 / tie | float }}
rfq xdut.q 0 {{ open }}
rfqb xdut.qb 0 {{ open }}
.control
let supply_mv = {{ drv_top_mv }}
while supply_mv ge {{ drv_bottom_mv }}
  let supply = supply_mv / 1000
  let sweep_step = supply / {{ drv_points }}
  alter idd dc = $&supply
  alter ibl dc = $&supply
  alter iblb dc = $&supply
  set tag = "$&supply_mv"
  alter rfq = {{ tie }}
  dc vfq 0 $&supply $&sweep_step
  wrdata drv_{$tag}_q.txt v(xdut.qb)
  alter rfq = {{ open }}
  alter rfqb = {{ tie }}
  dc vfqb 0 $&supply $&sweep_step
  wrdata drv_{$tag}_qb.txt v(xdut.q)
  alter rfqb = {{ open }}
  setplot const
  destroy all
  if supply_mv gt {{ drv_fine_top_mv }}
    let supply_mv = supply_mv - {{ drv_coarse_step_mv }}
  else
    let supply_mv = supply_mv - {{ drv_step_mv }}
  end
end
.endc
.end
