kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["amp"]

[[spec]]
name = "gain"
figure = "amp_gain.gain_db"
min = 70
unit = "dB"
about = "amp open-loop gain"
