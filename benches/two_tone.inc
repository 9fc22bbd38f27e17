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

* RF SOURCES AND LOAD
Vtone_high rf_emf tone_mid dc 0 sin(0 0 2.45g)
Vtone_low tone_mid 0 dc 0 sin(0 0 2.44g)
Rsource rf_emf rfin 50
Cload out 0 200f
Rload out 0 2k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(rf_emf)

* TWO TONES AT -35, -30 AND -25 DBM EACH
* Each run starts from the operating point. The post script reads the tones after 30 ns over exactly 100 ns,
* one period of the 10 MHz spacing, and takes each tone's EMF from v(rf_emf).
set index = 0
foreach emf 0.0112468 0.02 0.0355656
  alter @vtone_high[sin] = [ 0 $emf 2.45g ]
  alter @vtone_low[sin] = [ 0 $emf 2.44g ]
  tran 5p 130n 0 5p
  wrdata two_tone_{$index}.txt v(out) v(rf_emf)
  let next = $index + 1
  set index = "$&next"
end
.endc
