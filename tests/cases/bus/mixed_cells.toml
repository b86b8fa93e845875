# three ebufn_1 and an einvp_2 holder on 340 um of met1, disabled drivers at mixed A
kit = "hd"
corners = ["ss_125C_1v60"]

[wire]
layer = "met1"
width = 0.14
length = 340

[[driver]]
name = "d0"
cell = "ebufn_1"
at = 0

[[driver]]
name = "d1"
cell = "ebufn_1"
at = 170
a = 1

[[driver]]
name = "d2"
cell = "ebufn_1"
at = 255
a = 0

[[driver]]
name = "hold"
cell = "einvp_2"
at = 340
a = 1

[[receiver]]
name = "near"
cell = "ebufn_1"
pin = "A"
at = 5
load = 2

[[receiver]]
name = "far"
cell = "einvp_2"
pin = "A"
at = 340
load = 2

[enable]
driver = "d0"
holder = "hold"
edges = ["fall", "rise"]
slews = [122.4745]
