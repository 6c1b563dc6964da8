* ac_response: gain at 3 MHz, -3 dB bandwidth and peaking of h
let response_db = db(h)
let response_low_db = response_db[0]
let response_corner_db = response_low_db - 3
meas ac response_3mhz_db find response_db at=3e6
meas ac response_corner_hz when response_db=$&response_corner_db fall=1
let gain_3mhz_db = response_3mhz_db
let bw_mhz = response_corner_hz/1e6
let peak_db = vecmax(response_db) - response_low_db
print gain_3mhz_db
print bw_mhz
print peak_db
