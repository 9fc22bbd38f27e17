lerret-tank ESD networks between 50 ohm ports, and the diode junctions at bias
.include ../design/esd_lcd.spice
.include ../design/esd_conv.spice

* LCD NETWORK AS A SHUNT ON A 50 OHM LINE
Vsupply_lcd lcd_sup 0 {vdd}
Rsupply_lcd lcd_sup lcd_vdd 0.5
Vport1_lcd lcd_emf 0 dc 0 ac 1
Rport1_lcd lcd_emf lcd_pad 50
Vport2_lcd lcd_pad lcd_port2 0
Rport2_lcd lcd_port2 0 50 noisy=0
Xlcd lcd_pad lcd_vdd 0 esd_lcd

* CONVENTIONAL DIODES ON THE SAME LINE
Vsupply_conv conv_sup 0 {vdd}
Rsupply_conv conv_sup conv_vdd 0.5
Vport1_conv conv_emf 0 dc 0 ac 1
Rport1_conv conv_emf conv_pad 50
Vport2_conv conv_pad conv_port2 0
Rport2_conv conv_port2 0 50 noisy=0
Xconv conv_pad conv_vdd 0 esd_conv

* JUNCTIONS ALONE
* Each gate carries its drain's AC voltage, so the overlap passes no current and the drain source reads the junction.
Vsupply_cap cap_sup 0 {vdd}
Rsupply_cap cap_sup cap_vdd 0.5
Vdrain_n cap_kn 0 dc 0 ac 1
Vgate_n cap_gn 0 dc 0 ac 1
Vdrain_p cap_ap 0 dc 0 ac 1
Vgate_p cap_gp 0 dc {vdd} ac 1
Xjunctions cap_ap cap_kn cap_gn cap_gp cap_vdd 0 esd_diodes

* PAD LOAD OF THE CONVENTIONAL DIODES
Vsupply_load load_sup 0 {vdd}
Rsupply_load load_sup load_vdd 0.5
Vpad_load load_pad 0 dc 0 ac 1
Cpad load_pad 0 40f
Xload load_pad load_vdd 0 esd_conv

.control
set wr_singlescale
set wr_vecnames

* SOURCES AT 290 K
* ngspice 45 runs a resistor given temp= at that value plus 300 K in .noise, so the source is set by dtemp from the run temperature instead.
let source_dtemp = 16.85 - $temp
alter rport1_lcd dtemp = $&source_dtemp
alter rport1_conv dtemp = $&source_dtemp

* BAND AC
ac lin 9 2.40g 2.48g
let v(pad) = v(lcd_pad)
let v(port2) = v(lcd_port2)
wrdata lcd_ac.txt v(pad) v(port2)
let v(pad) = v(conv_pad)
let v(port2) = v(conv_port2)
wrdata conv_ac.txt v(pad) v(port2)

* CAPACITANCES AT 2.44 GHZ
let omega = 2 * pi * real(frequency[4])
let junction_n = -imag(i(vdrain_n)[4]) / omega
let junction_p = -imag(i(vdrain_p)[4]) / omega
let diode_cap_ff = (junction_n + junction_p) * 1e15
let pad_cap_ff = -imag(i(vpad_load)[4]) / omega * 1e15
print diode_cap_ff
print pad_cap_ff

* NOISE
noise v(lcd_pad) vport1_lcd lin 9 2.40g 2.48g
setplot previous
wrdata lcd_noise.txt inoise_spectrum
noise v(conv_pad) vport1_conv lin 9 2.40g 2.48g
setplot previous
wrdata conv_noise.txt inoise_spectrum
.endc
.end
