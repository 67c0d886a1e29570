kind = "cells"

[[corner]]
name = "typical"
vdd = 0.5

[[corner]]
name = "slow"
vdd = 0.5

[[spec]]
name = "delay_typical"
figure = "demo.delay_ns"
max = 35
corners = ["typical"]

[[spec]]
name = "gain"
figure = "demo.gain"
min = 60

[[spec]]
name = "gain_aim"
figure = "demo.gain"
min = 150
stretch = true

[[spec]]
name = "other_bench"
figure = "other.delay_ns"
max = 1
