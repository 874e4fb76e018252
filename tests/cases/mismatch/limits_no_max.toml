kind = "models"

[[spec]]
name = "offset_residual"
figure = "amp.offset_residual_mv"
samples = 10
unit = "mV"
