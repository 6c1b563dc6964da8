kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40

[[spec]]
name = "offset"
figure = "op.vos_mv"
min = -12
max = 12

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 20
stretch = true
