# three einvp_2 on 300 um of met2 at ss, received by ebufn_1 A pins near and far
kit = "hd"
corners = ["ss_125C_1v60"]

[wire]
layer = "met2"
width = 0.14
length = 300

[[driver]]
name = "d0"
cell = "einvp_2"
at = 0

[[driver]]
name = "d1"
cell = "einvp_2"
at = 150
a = 0

[[driver]]
name = "d2"
cell = "einvp_2"
at = 300
a = 1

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
holder = "d2"
edges = ["rise", "fall"]
slews = [10, 122.4745, 650.7428]
