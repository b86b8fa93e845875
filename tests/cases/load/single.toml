# one ebufn_1 and one receiver, so the pin sum is the driver's own Z and one input pin
kit = "hd"
corners = ["tt_025C_1v80"]

[wire]
layer = "met2"
width = 0.14
length = 50

[[driver]]
name = "d0"
cell = "ebufn_1"
at = 0

[[receiver]]
name = "r0"
cell = "ebufn_1"
pin = "A"
at = 50
load = 2

[enable]
driver = "d0"
edges = ["rise", "fall"]
slews = [122.4745]
