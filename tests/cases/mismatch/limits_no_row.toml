kind = "models"

[[spec]]
name = "offset_corner"
figure = "loop.corner_khz"
max = 100
unit = "kHz"
