* lumped coil for the matching networks, placed outside the drawn core
* the series resistance gives a Q of 10 at 2.44 GHz
.subckt coil p n l=1n
L1 p mid {l}
R1 mid n {2*3.14159265*2.44e9*l/10}
.ends coil
