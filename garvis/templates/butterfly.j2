{#- forced-node butterfly on one instance: each node in turn is tied to its source, the other left free #}
vfq fq 0 0
vfqb fqb 0 0
rfq fq xdut.q {{ open }}
rfqb fqb xdut.qb {{ open }}
