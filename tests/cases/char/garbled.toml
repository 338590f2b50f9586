# a corner with a line that is not a key and value

[[corner]]
name = "odd"
Vdd: 3.3
