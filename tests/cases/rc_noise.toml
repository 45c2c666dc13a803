# ========================================================================
# rc_noise.toml  the ngspice RC deck as a calculator case
# ========================================================================

temperature_k = 300.15
band_hz       = [1.0, 1e8]
spot_hz       = [1e3]

[[source]]
name           = "r1"
kind           = "resistor"
resistance_ohm = 1e3
transfer       = {gain = 1.0, poles_hz = [159154.94309189535]}
