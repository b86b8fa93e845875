# a lone ebufn_1 on 300 um of met2, held by an ideal source until the enable
kit = "hd"
corners = ["tt_025C_1v80", "ss_125C_1v60"]

[wire]
layer = "met2"
width = 0.14
length = 300

[[driver]]
name = "d0"
cell = "ebufn_1"
at = 0

[[receiver]]
name = "middle"
cell = "ebufn_1"
pin = "A"
at = 150
load = 2

[[receiver]]
name = "far"
cell = "ebufn_1"
pin = "A"
at = 300
load = 2

[enable]
driver = "d0"
edges = ["fall", "rise"]
slews = [10, 650.7428]
