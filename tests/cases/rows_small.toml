# Rows for the datasheet table tests, typed
[[spec]]
name   = "noise"
figure = "noise.noise_uvrms"
max    = 40
unit   = "uV"
about  = "Output noise"

[[spec]]
name   = "psr"
figure = "psr.psr_10k_db"
min    = 40
unit   = "dB"
about  = "Supply rejection at 10 kHz"

[[spec]]
name    = "drift"
figure  = "trim.drift_ppm"
max     = 50
unit    = "ppm/C"
about   = "Drift after trim"

[[spec]]
name    = "vref"
figure  = "wakeup.vref_v"
unit    = "V"
stretch = true
about   = "Output, reported"

[[spec]]
name    = "absent"
figure  = "model.error_mv"
max     = 1.5
about   = "Not run"
