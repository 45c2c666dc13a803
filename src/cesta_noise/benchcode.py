# ========================================================================
# benchcode.py  ngspice measurement code of the bioamp testbenches
# ========================================================================
# The testbench schematics and the study benches share this code, so that each figure is
# measured one way.

# the input-referred density is OUT's over |A_dm(f)|, integrated by trapezoids
NOISE = """noise v(out) vid dec 100 1 1000
setplot noise1
let in2 = inoise_spectrum * inoise_spectrum
let f = frequency
let total = 0
let k = 1
while k < length(f)
  let total = total + 0.5 * (in2[k] + in2[k - 1]) * (f[k] - f[k - 1])
  let k = k + 1
end
let {name} = sqrt(total) * 1e6
print {name}"""

# the gain is the peak of the magnitude, the edges where it is 3 dB below
AC = """ac dec 20 0.01 1meg
let adm_db = db(v(out) / (v(inp) - v(inn)))
meas ac peak_{gain} max adm_db
let edge = peak_{gain} - 3
meas ac edge_{low} when adm_db = $&edge rise=1
meas ac edge_{high} when adm_db = $&edge fall=last
let {gain} = peak_{gain}
let {low} = edge_{low}
let {high} = edge_{high}
print {gain} {low} {high}"""

# the last sample outside the band, in ms after the edge (0 when none is), and OUT's distance from
# its rest at the end of the window
SETTLE = """let dev = abs(v(out) - {rest}) gt {band}
let window = (time ge {start}) * (time le {stop})
let late = vecmax(dev * window * time)
let {name} = 1e3 * (late - {start}) * (late ge {start})
meas tran out_end_{error} find v(out) at={stop}
let {error} = 1e3 * (out_end_{error} - {rest})
print {name} {error}"""

OFFSET = """meas tran vp_{tag} find v(xdut.otap) at={at}
meas tran vn_{tag} find v(xdut.otan) at={at}
meas tran vc_{tag} find v(xdut.vcm) at={at}
let input_offset_mv = 1e3 * max(abs(vp_{tag} - vc_{tag}), abs(vn_{tag} - vc_{tag}))
print input_offset_mv"""

# harmonics 2 to 5 of the last two periods of a 10 Hz tone
SWING_CODE = """tran 50u 0.5 0.3 50u
linearize v(out)
let t = time
let y = v(out) - mean(v(out))
let w = 2 * pi * 10
let h1 = sqrt((2 * mean(y * cos(w * t))) ^ 2 + (2 * mean(y * sin(w * t))) ^ 2)
let h2 = sqrt((2 * mean(y * cos(2 * w * t))) ^ 2 + (2 * mean(y * sin(2 * w * t))) ^ 2)
let h3 = sqrt((2 * mean(y * cos(3 * w * t))) ^ 2 + (2 * mean(y * sin(3 * w * t))) ^ 2)
let h4 = sqrt((2 * mean(y * cos(4 * w * t))) ^ 2 + (2 * mean(y * sin(4 * w * t))) ^ 2)
let h5 = sqrt((2 * mean(y * cos(5 * w * t))) ^ 2 + (2 * mean(y * sin(5 * w * t))) ^ 2)
let swing_thd_pct = 100 * sqrt(h2 ^ 2 + h3 ^ 2 + h4 ^ 2 + h5 ^ 2) / h1
let swing_peak_v = h1
print swing_thd_pct swing_peak_v"""

# a rejection at 50 Hz: the differential gain over the gain from a second drive
REJECTION = """ac lin 1 50 50
let adm = mag(v(out) / (v(inp) - v(inn)))
set adm_value = $&adm
{drive}
ac lin 1 50 50
let a_drive = mag(v(out) / {reference})
let {name} = db($adm_value / a_drive)
print {name}"""
