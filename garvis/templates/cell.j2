{#- supplies and the cell under test; the taps of an array join VPB to VDD and VNB to VSS #}
{{ header }}
xdut bl blb wl vdd 0 vdd 0 garvis_bitcell
vdd vdd 0 {vdd}
vbl bl 0 {{ bl }}
vblb blb 0 {{ blb }}
vwl wl 0 {{ wl }}
