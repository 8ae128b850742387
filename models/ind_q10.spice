* Lumped inductor, Q = 10 at 2.44 GHz
* The series resistor sets Q at the band centre and is also the DC resistance.
.subckt ind_q10 p n l=1n
.param rser = {2*3.141592653589793*2.44e9*l/10}
lind p mid {l}
rser mid n {rser}
.ends ind_q10
