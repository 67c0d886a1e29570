kind = "cells"
kit = "nokit"

[[corner]]
name = "tt_025C_0v50"
process = "tt"
vdd = 0.5
temp = 25
