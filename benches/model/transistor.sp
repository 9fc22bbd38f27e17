@TOP@ on transistors, small signal and compression at 2.45 GHz for the model fit
.include @HEADER@
.include @NETLIST@
.include @PARENTS@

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

* RF SOURCE, LOAD AND OUTPUT PROBE
Vrf rf_emf 0 dc 0 ac 1 sin(0 1m 2.45g)
Rsource rf_emf rfin 50
Cload out 0 200f
Rload out 0 2k
Iprobe 0 out dc 0 ac 0

Xdut rfin out vdd 0 en trim1 trim0 iref @TOP@

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(out) v(iref) i(vsupply)

* GAIN AND INPUT IMPEDANCE
ac lin 17 2.40g 2.48g
wrdata transistor_ac.txt v(rfin) v(out)

* OUTPUT IMPEDANCE
* One ampere into OUT with the source at rest, so v(out) is the output impedance in parallel with the load.
alter vrf acmag=0
alter iprobe acmag=1
ac lin 17 2.40g 2.48g
wrdata transistor_output.txt v(out)

* COMPRESSION AT 2.45 GHZ
* Each run starts from the operating point, so the bias has settled before the tone.
set index = 0
foreach amplitude @AMPLITUDES@
  alter @vrf[sin] = [ 0 $amplitude 2.45g ]
  tran 5p @TRAN_STOP@ 0 5p
  wrdata transistor_tone_{$index}.txt v(out) v(iref) i(vsupply)
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
