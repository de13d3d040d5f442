let supply = @vdd[dc]
alter rfq = {{ tie }}
dc vfq 0 $&supply {{ step }}
wrdata {{ prefix }}_q.txt v(xdut.qb)
alter rfq = {{ open }}
alter rfqb = {{ tie }}
dc vfqb 0 $&supply {{ step }}
wrdata {{ prefix }}_qb.txt v(xdut.q)
alter rfqb = {{ open }}
