lone 50 ohm source into a noiseless load
V1 port1 0 dc 0 ac 1
Rdtemp port1 in 50 dtemp=-10.15
Rtemp port1 in 50 temp=16.85
Rload in 0 50 noisy=0

* one source resistor at a time, the other lifted to 1 Tohm
.control
set wr_singlescale
set wr_vecnames
alter Rtemp r = 1e12
noise v(in) V1 lin 3 2.40g 2.48g
setplot previous
wrdata noise.txt inoise_spectrum
alter Rtemp r = 50
alter Rdtemp r = 1e12
noise v(in) V1 lin 3 2.40g 2.48g
setplot previous
wrdata noise_given_temp.txt inoise_spectrum
.endc
.end
