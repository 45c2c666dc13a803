# ========================================================================
# rc_lowpass.toml  4kTR of 1 kOhm through a 1 nF low-pass
# ========================================================================
# The pole is 1/(2*pi*R*C); from 0 Hz to infinity the output is kT/C.

temperature_k = 300.0
band_hz       = [0.0, inf]
spot_hz       = [1e3, 159154.94309189535, 1e7]

[[source]]
name           = "r1"
kind           = "resistor"
resistance_ohm = 1e3
transfer       = {gain = 1.0, poles_hz = [159154.94309189535]}
