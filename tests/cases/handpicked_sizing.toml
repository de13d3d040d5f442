# The hand-picked sizes the size search started from, kept as a test case.
kit = "sky130"

[bitcell.pd]
w = 0.55
l = 0.15

[bitcell.ax]
w = 0.42
l = 0.15

[bitcell.pu]
w = 0.42
l = 0.15

[tap]
width = 0.25

# The header alone sets the canary's DRV above the bitcell's; its gate levels rise from set 0.
[canary.header]
w = 0.42
l = 1.0

[canary]
vctrl_mv = [300, 350, 400, 450, 500, 550, 600, 650]
