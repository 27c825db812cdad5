* ---------------------------------------------------------------------------
* bias_guess.spice -- starting guess for the biased macro's operating point
* ---------------------------------------------------------------------------
* Included by the benches whose every operating point has the bias on (ac,
* stability, iip3, curves), with the macro as Xdut. The values are
* near the cascode's bias at every corner: the cascode node near 0.9 V, Q2's
* collector and base near vcc. ngspice starts from them and then releases
* them, so a converged point does not depend on them. With lna_core
* extracted, some operating points started from 0 V sent an early Newton
* step through Q2's self-heating node to NaN, and then every gmin and source
* step failed (design notes, section 1.34).
.nodeset v(xdut.cas)=0.9 v(xdut.col)=1.75 v(xdut.bias_q2)=1.75 v(xdut.xcore.base_q2)=1.75
