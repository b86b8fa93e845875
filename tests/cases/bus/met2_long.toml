# two ebufn_1 on 560 um of met2, close to the max_capacitance of ebufn_1 at ss_125C_1v60; no holder named
kit = "hd"
corners = ["tt_025C_1v80", "ss_125C_1v60"]

[wire]
layer = "met2"
width = 0.14
length = 560

[[driver]]
name = "d0"
cell = "ebufn_1"
at = 0

[[driver]]
name = "d1"
cell = "ebufn_1"
at = 280
a = 1

[[receiver]]
name = "far"
cell = "ebufn_1"
pin = "A"
at = 560
load = 2

[enable]
driver = "d0"
edges = ["rise", "fall"]
slews = [10, 1500]
