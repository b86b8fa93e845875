# three ebufn_1 on 440 um of met3, disabled drivers at A high, close to the max_capacitance at ss_125C_1v60
kit = "hd"
corners = ["tt_025C_1v80", "ss_125C_1v60"]

[wire]
layer = "met3"
width = 0.3
length = 440

[[driver]]
name = "d0"
cell = "ebufn_1"
at = 0

[[driver]]
name = "d1"
cell = "ebufn_1"
at = 220
a = 1

[[driver]]
name = "d2"
cell = "ebufn_1"
at = 440
a = 1

[[receiver]]
name = "near"
cell = "ebufn_1"
pin = "A"
at = 5
load = 2

[[receiver]]
name = "far"
cell = "ebufn_1"
pin = "A"
at = 440
load = 2

[enable]
driver = "d0"
holder = "d2"
edges = ["fall", "rise"]
slews = [650.7428]
