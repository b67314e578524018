[[spec]]
name   = "gain"
figure = "loop.gain_db"
min    = 100
unit   = "dB"

[[spec]]
name   = "settling"
figure = "step.settle_us"
max    = 1.5
unit   = "us"

[[spec]]
name    = "exit"
figure  = "trim.exit_dip_mv"
max     = 20
unit    = "mV"
samples = 6
