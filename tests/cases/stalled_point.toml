# A held-out point of the first landed check. At sign-off's options ngspice sat at 0.5 ns
# for about 25 minutes of CPU and then failed with "Timestep too small" in the output level
# shifter. It must now end ok, or fail on its step limit without holding up its chunk.
pad = "sky130_fd_io__top_gpiov2"
arc = "out_pad"
mode = "dm=110,slow=0"
vccd = 1.93
vddio = 3.02
temp = -12.0
transition_ns = 0.05
load_pf = 1.0
