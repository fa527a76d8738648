.subckt coil a b l=1n
* series loss for a Q of 8 at 2.44 GHz
Lcoil a mid {l}
Rloss mid b {2*3.14159265*2.44e9*l/8}
.ends coil
