primitive = "centroid_array"
columns = 31
rows = 31
dummy_ring = 1
rail_width = 0.8
source = "vdd"
bulk = "vdd"

[unit]
kind = "pmos"
w = 2.0
l = 4.0
fingers = 2

[[outputs]]
name = "iref"
units = 4
diode = true

[[outputs]]
name = "o1"
units = 1

[[outputs]]
name = "o2"
units = 2

[[outputs]]
name = "o3"
units = 3

[[outputs]]
name = "o4"
units = 4

[[outputs]]
name = "o5"
units = 5

[[outputs]]
name = "o6"
units = 6

[[outputs]]
name = "o7"
units = 7

[[outputs]]
name = "o8"
units = 8

[[outputs]]
name = "o9"
units = 9

[[outputs]]
name = "o10"
units = 10

[[outputs]]
name = "o11"
units = 11

[[outputs]]
name = "o12"
units = 12

[[outputs]]
name = "o13"
units = 13

[[outputs]]
name = "o14"
units = 14

[[outputs]]
name = "o15"
units = 15

[[outputs]]
name = "o16"
units = 16

[[outputs]]
name = "o17"
units = 17

[[outputs]]
name = "o18"
units = 18

[[outputs]]
name = "o19"
units = 19

[[outputs]]
name = "o20"
units = 20

[[outputs]]
name = "o21"
units = 21

[[outputs]]
name = "o22"
units = 22

[[outputs]]
name = "o23"
units = 23

[[outputs]]
name = "o24"
units = 24

[[outputs]]
name = "o25"
units = 25

[[outputs]]
name = "o26"
units = 26

[[outputs]]
name = "o27"
units = 27

[[outputs]]
name = "o28"
units = 28

[[outputs]]
name = "o29"
units = 29

[[outputs]]
name = "o30"
units = 30

[[outputs]]
name = "o31"
units = 31

[[outputs]]
name = "o32"
units = 32

[[outputs]]
name = "o33"
units = 33

[[outputs]]
name = "o34"
units = 34

[[outputs]]
name = "o35"
units = 35

[[outputs]]
name = "o36"
units = 36

[[outputs]]
name = "o37"
units = 37

[[outputs]]
name = "o38"
units = 38

[[outputs]]
name = "o39"
units = 39

