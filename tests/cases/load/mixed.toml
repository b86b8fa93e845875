# an enabling ebufn_1, disabled ebufn_1 and einvp_2 at both A, receivers on A and enable pins of both cells
kit = "hd"
corners = ["tt_025C_1v80"]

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
at = 30
a = 0

[[driver]]
name = "d2"
cell = "ebufn_1"
at = 60
a = 1

[[driver]]
name = "d3"
cell = "einvp_2"
at = 100
a = 0

[[driver]]
name = "d4"
cell = "einvp_2"
at = 80
a = 1

[[receiver]]
name = "r0"
cell = "ebufn_1"
pin = "A"
at = 10
load = 2

[[receiver]]
name = "r1"
cell = "einvp_2"
pin = "A"
at = 100
load = 2

[[receiver]]
name = "r2"
cell = "einvp_2"
pin = "TE"
at = 50
load = 2

[[receiver]]
name = "r3"
cell = "ebufn_1"
pin = "TE_B"
at = 70
load = 2

[enable]
driver = "d0"
holder = "d3"
edges = ["rise", "fall"]
slews = [122.4745]
