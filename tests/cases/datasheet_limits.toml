kind = "models"
kit = "sky130"

[[spec]]
name = "k"
figure = "core_dc.k"
min = 2.8
max = 5.2
unit = "1/V"
about = "Conversion constant k"

[[spec]]
name = "power"
figure = "demod.power_uw"
max = 60
unit = "uW"
about = "Total power"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "model"
figure = "model_check.err_pct_fs"
max = 3
unit = "% FS"
about = "Model against transistors"
