kit = "hd"
corners = ["tt_025C_1v80", "ss_125C_1v60"]

[wire]
layer = "met2"
width = 0.14
length = 100

[[driver]]
name = "d0"
cell = "ebufn_1"
at = 0

[[driver]]
name = "d1"
cell = "ebufn_1"
at = 50
a = 0

[[driver]]
name = "d2"
cell = "ebufn_1"
at = 100
a = 1

[[receiver]]
name = "r0"
cell = "ebufn_1"
pin = "A"
at = 100
load = 2

[enable]
driver = "d0"
holder = "d2"
edges = ["rise", "fall"]
slews = [10, 100]
