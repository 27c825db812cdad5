* ---------------------------------------------------------------------------
* route.spice -- top-level route estimates from the floorplan
* ---------------------------------------------------------------------------

* strap over ground, length in um
.subckt route a b vss length=10
.param henry_per_um=1p farad_per_um=0.1f
Ls  a  b    {henry_per_um*length}
Ca  a  vss  {farad_per_um*length/2}
Cb  b  vss  {farad_per_um*length/2}
.ends route

* ground strap, series inductance only
.subckt ground_route a b length=10
.param henry_per_um=1p
Ls  a  b    {henry_per_um*length}
.ends ground_route

* slow or static net, capacitance only
.subckt wire a vss length=10
.param farad_per_um=0.1f
Cw  a  vss  {farad_per_um*length}
.ends wire
