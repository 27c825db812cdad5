* ---------------------------------------------------------------------------
* route.spice -- top-level route estimates from the floorplan
* ---------------------------------------------------------------------------

* strap over ground, length in um
* Rd damps the section's own resonance, above 100 GHz, which trapezoidal
* integration otherwise carries undamped at the time step's Nyquist rate.
* It adds (omega*L)^2/Rd in series, 0.14 Ohm on the 170 um pair lead at
* 3.5 GHz and under 0.01 Ohm on each route of the trap loop.
.subckt route a b vss length=10
.param henry_per_um=1p farad_per_um=0.1f damping=100
Ls  a  b    {henry_per_um*length}
Rd  a  b    {damping}
Ca  a  vss  {farad_per_um*length/2}
Cb  b  vss  {farad_per_um*length/2}
.ends route

* ground strap, series inductance only
.subckt ground_route a b length=10
.param henry_per_um=1p damping=100
Ls  a  b    {henry_per_um*length}
Rd  a  b    {damping}
.ends ground_route

* slow or static net, capacitance only
.subckt wire a vss length=10
.param farad_per_um=0.1f
Cw  a  vss  {farad_per_um*length}
.ends wire
