* ---------------------------------------------------------------------------
* route.spice -- top-level route estimates from the floorplan
* ---------------------------------------------------------------------------

* route over ground, length in um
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

* strap whose capacitance is counted elsewhere, series inductance only: the
* bank's ground return, and the stretches of a route inside the drawn
* lna_core, whose capacitance the extraction gives
.subckt strap a b length=10
.param henry_per_um=1p farad_per_um=0.1f
Ls  a  b       {henry_per_um*length}
Rd  a  damper  200
Cd  damper  b  {farad_per_um*length}
.ends strap

* Route lengths in um from the floorplan (design notes, section 7.2), shared
* by the top level and the model's benches. A route that starts at a device
* inside lna_core is split at the cell's port into its strap inside the cell
* and its route outside.
.param route_pad=20 route_in=10 route_col=6 route_vcc_sw=10 route_out=80
.param route_bias_q1=6 route_bias_q2=17
.param strap_emit=6 route_emit=4
.param strap_cas=8 route_cas=19
.param route_x_lead=31 route_y_lead=25 strap_return=19
.param route_x_pair=64 route_y_pair=11 wire_iref=220

* slow or static net, capacitance only
.subckt wire a vss length=10
.param farad_per_um=0.1f
Cw  a  vss  {farad_per_um*length}
.ends wire
