# rows of a small configuration for the datasheet table
kind = "models"
kit = "sky130"

[[spec]]
name = "sndr"
figure = "model_sndr.sndr_db"
min = 72
unit = "dB"
about = "SNDR, -6 dBFS 1 kHz tone, model"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 400
unit = "ns"
about = "First-integrator OTA settles a full DAC step to 0.05%"
