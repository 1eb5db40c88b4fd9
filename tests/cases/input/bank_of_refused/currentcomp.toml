primitive = "current_comparator"

[follower_n]
kind = "nmos"
w = 2.86
l = 0.13
fingers = 2

[follower_p]
kind = "pmos"
w = 1.6
l = 0.13
fingers = 2

[amplifier_n]
kind = "nmos"
w = 0.1
l = 0.95

[amplifier_p]
kind = "pmos"
w = 0.305
l = 0.95

[reset_n]
kind = "nmos"
w = 0.15
l = 0.865

[reset_p]
kind = "pmos"
w = 0.6
l = 0.865

[second_n]
kind = "nmos"
w = 0.15
l = 0.95

[second_p]
kind = "pmos"
w = 0.19
l = 0.95

[buffer_n]
kind = "nmos"
w = 0.54
l = 0.13

[buffer_p]
kind = "pmos"
w = 1.08
l = 0.13

[switch_n]
kind = "nmos"
w = 0.15
l = 0.13

[switch_p]
kind = "pmos"
w = 0.3
l = 0.13

[trigger_n]
kind = "nmos"
w = 0.3
l = 0.13

[trigger_p]
kind = "pmos"
w = 0.6
l = 0.13

[trigger_feedback_n]
kind = "nmos"
w = 0.3
l = 0.13

[trigger_feedback_p]
kind = "pmos"
w = 0.6
l = 0.13

[logic_n]
kind = "nmos"
w = 0.3
l = 0.13

[logic_p]
kind = "pmos"
w = 0.6
l = 0.13
