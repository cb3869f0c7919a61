[[corner]]
name = "tt"
params = {vddl = 1.2}

[[spec]]
name = "threshold"
figure = "fall.vfall_v"
min = 1.072
max = 1.088
unit = "V"
about = "Falling threshold, rows: at = {x = 1}"

[[spec]]
name = "agreement"
figure = "model.agree_mv"
max = 2
stretch = true
