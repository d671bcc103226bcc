# limits.toml  Locked rows of the datasheet table cases

kind = "models"

[[corner]]
name = "tt"

[[spec]]
name   = "transimpedance"
figure = "ac.zt_dbohm"
min    = 62

[[spec]]
name   = "noise"
figure = "noise.in_rms_na"
max    = 700

[[spec]]
name    = "noise_stretch"
figure  = "noise.in_rms_na"
max     = 450
stretch = true

[[spec]]
name   = "offset"
figure = "offset.vos_mv"
min    = -10
max    = 10

[[spec]]
name    = "power"
figure  = "power.total_mw"
max     = 11

[[spec]]
name   = "model_agreement"
figure = "model.cursor_error"
max    = 0.03
