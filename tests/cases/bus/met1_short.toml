# two ebufn_1 at the ends of 50 um of met1
kit = "hd"
corners = ["tt_025C_1v80"]

[wire]
layer = "met1"
width = 0.14
length = 50

[[driver]]
name = "d0"
cell = "ebufn_1"
at = 0

[[driver]]
name = "d1"
cell = "ebufn_1"
at = 50
a = 0

[[receiver]]
name = "middle"
cell = "ebufn_1"
pin = "A"
at = 25
load = 5

[[receiver]]
name = "far"
cell = "ebufn_1"
pin = "A"
at = 50
load = 5

[enable]
driver = "d0"
holder = "d1"
edges = ["rise", "fall"]
slews = [122.4745]
