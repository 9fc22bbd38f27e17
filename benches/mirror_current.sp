bias_mirror output current into a copy of M1 and M2, 100 uA in, trim code 01
* SUPPLY AND REFERENCE
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 0.5
Iref 0 iref 100u
Riref iref 0 1meg

* DIGITAL PINS
Veni eni_drive 0 {vdd}
Reni eni_drive eni 1k
Vtrim0 trim0_drive 0 {vdd}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1 0 1k

Xmirror iref nb bias trim0 trim1 eni vdd 0 bias_mirror

* COPY OF THE CASCODE
* M1 and M2 as drawn in lna_core, with the DC resistance of Ld and Ls
Xm1 mid bias src 0 sg13_lv_nmos w=240u l=0.13u ng=15 m=1 rfmode=1
Xm2 drain vdd mid 0 sg13_lv_nmos w=256u l=0.13u ng=16 m=1 rfmode=1
Rld vdd drain {2*3.14159265*2.45e9*12n/10}
Rls src 0 {2*3.14159265*2.45e9*0.6n/10}

.control
op
let m1_ma = (v(vdd) - v(drain)) / (2*3.14159265*2.45e9*12n/10) * 1000
let nb_v = v(nb)
print m1_ma nb_v
.endc
.end
