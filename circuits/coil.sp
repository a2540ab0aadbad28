* Lumped coil
* The series loss is fixed at its f_cal value, so the coil has Q = coil_q exactly at the tone.
.subckt coil a b l_coil=1n
Lcoil a mid {l_coil}
Rcoil mid b {6.283185307179586*f_cal*l_coil/coil_q}
.ends coil
