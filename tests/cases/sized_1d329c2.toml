# The sizes that the size search chose at commit 1d329c2, with the canary of that time, kept as a test case.
kit = "sky130"

[bitcell.pd]
w = 0.65
l = 0.15

[bitcell.ax]
w = 0.5
l = 0.2

[bitcell.pu]
w = 0.42
l = 0.15

[tap]
width = 0.25

[canary.header]
w = 0.42
l = 1

[canary]
vctrl_mv = [300, 350, 400, 450, 500, 550, 600, 650]
