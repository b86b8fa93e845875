# one driver at the end of 600 um of met2, receivers listed from the driver outwards
kit = "hd"
corners = ["tt_025C_1v80"]

[wire]
layer = "met2"
width = 0.14
length = 600

[[driver]]
name = "d0"
cell = "ebufn_1"
at = 0

[[receiver]]
name = "r50"
cell = "ebufn_1"
pin = "A"
at = 50
load = 2

[[receiver]]
name = "r200"
cell = "ebufn_1"
pin = "TE_B"
at = 200
load = 5

[[receiver]]
name = "r450"
cell = "ebufn_1"
pin = "A"
at = 450
load = 2

[[receiver]]
name = "r600"
cell = "ebufn_1"
pin = "TE_B"
at = 600
load = 2

[enable]
driver = "d0"
edges = ["rise", "fall"]
slews = [100]
