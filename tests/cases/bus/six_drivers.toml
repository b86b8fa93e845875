# six ebufn_1 on 400 um of met2 enabled from the middle, disabled drivers at A high
kit = "hd"
corners = ["tt_025C_1v80"]

[wire]
layer = "met2"
width = 0.14
length = 400

[[driver]]
name = "d0"
cell = "ebufn_1"
at = 0
a = 1

[[driver]]
name = "d1"
cell = "ebufn_1"
at = 80
a = 1

[[driver]]
name = "d2"
cell = "ebufn_1"
at = 160

[[driver]]
name = "d3"
cell = "ebufn_1"
at = 240
a = 1

[[driver]]
name = "d4"
cell = "ebufn_1"
at = 320
a = 1

[[driver]]
name = "d5"
cell = "ebufn_1"
at = 400
a = 1

[[receiver]]
name = "near"
cell = "ebufn_1"
pin = "A"
at = 170
load = 2

[[receiver]]
name = "start"
cell = "ebufn_1"
pin = "A"
at = 0
load = 2

[[receiver]]
name = "far"
cell = "ebufn_1"
pin = "A"
at = 400
load = 2

[enable]
driver = "d2"
holder = "d0"
edges = ["rise", "fall"]
slews = [122.4745, 650.7428]
