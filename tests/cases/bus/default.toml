# four ebufn_1 on 300 um of met2, disabled drivers at mixed A; the calculator's default case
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

[[driver]]
name = "d1"
cell = "ebufn_1"
at = 100
a = 0

[[driver]]
name = "d2"
cell = "ebufn_1"
at = 200
a = 1

[[driver]]
name = "d3"
cell = "ebufn_1"
at = 300
a = 0

[[receiver]]
name = "near"
cell = "ebufn_1"
pin = "A"
at = 10
load = 2

[[receiver]]
name = "far"
cell = "ebufn_1"
pin = "A"
at = 300
load = 2

[enable]
driver = "d0"
holder = "d3"
edges = ["rise", "fall"]
slews = [10, 122.4745, 650.7428]
