rc noise cross-check
* ========================================================================
* rc_noise.sp  ngspice noise of 1 kOhm into 1 nF
* ========================================================================
.temp 27

vin in  0   dc 0 ac 1
r1  in  out 1k
c1  out 0   1n

.control
noise v(out) vin dec 100 1 100meg
print onoise_total
setplot previous
let spot_hz      = frequency[300]
let spot_density = onoise_spectrum[300]^2
print spot_hz spot_density
.endc
.end
