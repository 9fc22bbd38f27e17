* SUPPLY AND BIAS
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 0.5
Iref 0 iref 100u
Riref iref 0 1meg

* DIGITAL PINS
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtrim0 trim0_drive 0 {vdd}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1 0 1k

* RF SOURCE AND LOAD
Vrf rf_emf 0 dc 0 ac 1
Rsource rf_emf rfin 50
Cload out 0 200f
* the next stage's input noise belongs to the next stage's own noise figure
Rload out 0 2k noisy=0

.control
set wr_singlescale
set wr_vecnames

* SOURCE AT 290 K
* ngspice runs a resistor given temp= at that value plus 300 K in .noise, so the source is set by dtemp from the run temperature.
let source_dtemp = 16.85 - $temp
alter rsource dtemp = $&source_dtemp

* GAIN AND MATCH
ac lin 9 2.40g 2.48g
wrdata rf_ac.txt v(rfin) v(out)

* NOISE
noise v(out) Vrf lin 9 2.40g 2.48g
setplot previous
wrdata rf_noise.txt inoise_spectrum

* DEVICE NOISE AT 2.45 GHZ
* Some part names hold spaces, which wrdata cannot carry, so the plot goes out as an ASCII raw file.
noise v(out) Vrf lin 1 2.45g 2.45g 1
set filetype=ascii
write noise_devices.raw
.endc
