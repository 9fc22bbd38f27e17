* Lumped inductor with Q = 10 at 2.45 GHz. The series R also applies at DC, so ESD current pays for it.
.subckt ind_q10 a b l=1n
Lser a mid {l}
Rser mid b {2*3.14159265*2.45e9*l/10}
.ends ind_q10
