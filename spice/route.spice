* ---------------------------------------------------------------------------
* route.spice -- top-level route estimates from the floorplan
* ---------------------------------------------------------------------------

* strap over ground, length in um
* Rd and Cd damp the section's own resonance, above 100 GHz, which
* trapezoidal integration otherwise carries undamped at the time step's
* Nyquist rate. Rd is near the section's 200 Ohm impedance, and Cd, four
* times the capacitance across Ls, keeps the damper open at DC and out of
* the band (16 kOhm at 3.5 GHz on the 27 um cascode route).
.subckt route a b vss length=10
.param henry_per_um=1p farad_per_um=0.1f
Ls  a  b       {henry_per_um*length}
Rd  a  damper  200
Cd  damper  b  {farad_per_um*length}
Ca  a  vss     {farad_per_um*length/2}
Cb  b  vss     {farad_per_um*length/2}
.ends route

* ground strap, series inductance only
.subckt ground_route a b length=10
.param henry_per_um=1p farad_per_um=0.1f
Ls  a  b       {henry_per_um*length}
Rd  a  damper  200
Cd  damper  b  {farad_per_um*length}
.ends ground_route

* slow or static net, capacitance only
.subckt wire a vss length=10
.param farad_per_um=0.1f
Cw  a  vss  {farad_per_um*length}
.ends wire
