.subckt garvis_bitcell BL BLB WL VDD VSS VPB VNB
bq 0 Q I = (V(VDD) - V(Q)) / 20k / (1 + exp(50 * (V(QB) - 0.9))) - V(Q) / 2k / (1 + exp(-50 * (V(QB) - 0.9))) + (V(BL) - V(Q)) / 5k * V(WL) / V(VDD)
bqb 0 QB I = (V(VDD) - V(QB)) / 20k / (1 + exp(50 * (V(Q) - 0.9))) - V(QB) / 2k / (1 + exp(-50 * (V(Q) - 0.9))) + (V(BLB) - V(QB)) / 5k * V(WL) / V(VDD)
cq Q 0 10f
cqb QB 0 10f
.ends garvis_bitcell
