lerret-tank behavioural model, small signal, compression and two tones
.include @CARD@
.param vdd=@VDD@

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
Vrf rf_emf tone2 dc 0 ac 1 sin(0 1m 2.45g)
Vrf2 tone2 0 dc 0 sin(0 0 2.44g)
Rsource rf_emf rfin 50
Cload out 0 200f
Rload out 0 2k

Nmodel rfin out vdd 0 en trim1 trim0 iref lerret

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(out)

* GAIN
ac lin 17 2.40g 2.48g
wrdata model_ac.txt v(rfin) v(out)

* COMPRESSION AT 2.45 GHZ
set index = 0
foreach amplitude @AMPLITUDES@
  alter @vrf[sin] = [ 0 $amplitude 2.45g ]
  tran 2p @TRAN_STOP@ 0 2p
  wrdata model_tone_{$index}.txt v(out)
  let next = $index + 1
  set index = "$&next"
end

* TWO TONES AT 2.44 AND 2.45 GHZ
set index = 0
foreach amplitude @TWO_TONE_AMPLITUDES@
  alter @vrf[sin] = [ 0 $amplitude 2.45g ]
  alter @vrf2[sin] = [ 0 $amplitude 2.44g ]
  tran 2p @TWO_TONE_STOP@ 0 2p
  wrdata model_two_tone_{$index}.txt v(out)
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
