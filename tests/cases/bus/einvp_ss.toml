# three einvp_2 on 600 um of met2, disabled drivers at A low
kit = "hd"
corners = ["ss_125C_1v60"]

[wire]
layer = "met2"
width = 0.14
length = 600

[[driver]]
name = "d0"
cell = "einvp_2"
at = 0

[[driver]]
name = "d1"
cell = "einvp_2"
at = 300
a = 0

[[driver]]
name = "d2"
cell = "einvp_2"
at = 600
a = 0

[[receiver]]
name = "near"
cell = "einvp_2"
pin = "A"
at = 10
load = 5

[[receiver]]
name = "far"
cell = "einvp_2"
pin = "A"
at = 600
load = 5

[enable]
driver = "d0"
holder = "d2"
edges = ["rise", "fall"]
slews = [10, 122.4745, 650.7428]
