[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 7
unit = "dB"
about = "S21 at 2.44 GHz"

[[spec]]
name = "s22"
figure = "sp.s22_band_db"
max = -10
unit = "dB"
about = "S22, worst over 2.40 to 2.48 GHz"

[[spec]]
name = "f_s21_peak"
figure = "sp.f_s21_peak_ghz"
min = 2.40
max = 2.48
unit = "GHz"
corners = ["tt"]
reason = "the tanks are tuned at the typical corner"

[[spec]]
name = "off_current"
figure = "off.i_off_ua"
max = 1
unit = "uA"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -30
unit = "dBm"
