kit = "sky130"

[bitcell.pd]
w = 0.6
l = 0.16

[bitcell.ax]
w = 0.45
l = 0.18

[bitcell.pu]
w = 0.42
l = 0.2

[tap]
width = 0.48

[canary.header]
w = 0.5
l = 0.9

[canary]
vctrl_mv = [200, 240, 280, 320, 360, 400, 440, 480]
