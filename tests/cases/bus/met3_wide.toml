# five ebufn_1 on 250 um of met3 at twice the minimum width, disabled drivers at A low, enabled from the far end
kit = "hd"
corners = ["tt_025C_1v80", "ss_125C_1v60"]

[wire]
layer = "met3"
width = 0.6
length = 250

[[driver]]
name = "d0"
cell = "ebufn_1"
at = 0
a = 0

[[driver]]
name = "d1"
cell = "ebufn_1"
at = 60
a = 0

[[driver]]
name = "d2"
cell = "ebufn_1"
at = 120
a = 0

[[driver]]
name = "d3"
cell = "ebufn_1"
at = 180
a = 0

[[driver]]
name = "d4"
cell = "ebufn_1"
at = 250

[[receiver]]
name = "near"
cell = "ebufn_1"
pin = "A"
at = 240
load = 5

[[receiver]]
name = "far"
cell = "ebufn_1"
pin = "A"
at = 0
load = 5

[enable]
driver = "d4"
holder = "d0"
edges = ["rise"]
slews = [10, 122.4745]
