* ---------------------------------------------------------------------------
* coil.spice -- lumped coil, Q of 10 at 5.2 GHz
* ---------------------------------------------------------------------------

.subckt coil a b l=1n
.param rs = {2*3.14159265*5.2e9*l/10}

* series branch
Ls  a  mid  {l}
Rs  mid b   {rs}

* terminal capacitance
Ca  a  0    15f
Cb  b  0    15f
.ends coil
