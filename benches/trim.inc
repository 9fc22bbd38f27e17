.param trim1_on=0 trim0_on=0

* SUPPLY AND BIAS
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 0.5
Iref 0 iref 100u
Riref iref 0 1meg

* DIGITAL PINS
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtrim0 trim0_drive 0 {vdd * trim0_on}
Rtrim0 trim0_drive trim0 1k
Vtrim1 trim1_drive 0 {vdd * trim1_on}
Rtrim1 trim1_drive trim1 1k

* RF SOURCE AND LOAD
Vrf rf_emf 0 dc 0 ac 1
Rsource rf_emf rfin 50
Cload out 0 200f
* the next stage's 2 kohm is AC coupled, as in the power bench, so that its DC current is not counted as the IP's
Cblock out load 10p
Rload load 0 2k noisy=0

.control
set wr_singlescale
set wr_vecnames

* CODES 00, 01, 10, 11
* M1's current is read in Ls, because the extraction renumbers the devices. The supply power is summed as
* the power bench sums it, VDD's pin and IREF's pin voltage times the reference.
foreach code 00 01 10 11
  if $code = 00
    alterparam trim1_on = 0
    alterparam trim0_on = 0
  end
  if $code = 01
    alterparam trim1_on = 0
    alterparam trim0_on = 1
  end
  if $code = 10
    alterparam trim1_on = 1
    alterparam trim0_on = 0
  end
  if $code = 11
    alterparam trim1_on = 1
    alterparam trim0_on = 1
  end
  reset
  let source_dtemp = 16.85 - $temp
  alter rsource dtemp = $&source_dtemp

  op
  let m1_ma = i(l.xdut.xls.lser) * 1000
  echo "m1_code{$code}_ma = $&m1_ma"
  let supply_mw = (-v(vdd) * i(vsupply) + v(iref) * 100u) * 1000
  echo "supply_code{$code}_mw = $&supply_mw"
  ac lin 3 2.44g 2.46g
  wrdata trim_ac_{$code}.txt v(rfin) v(out)
  noise v(out) Vrf lin 3 2.44g 2.46g
  setplot previous
  wrdata trim_noise_{$code}.txt inoise_spectrum
end
.endc
