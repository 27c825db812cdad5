* ---------------------------------------------------------------------------
* bias_nodeset.spice -- starting values of the macro's bias while on
* ---------------------------------------------------------------------------
* Workaround: with the drawn pair extracted finger by finger, the operating
* point fails at some trim codes (on Q1, after gmin and source stepping).
* These values, from the operating point at tt, start it near the answer and
* follow the corner's supply, and 1000 Newton steps instead of 100 let the
* first attempt finish. Either alone left some codes failing at ff_hot.
.option itl1=1000
.nodeset v(xdut.x)=0.50 v(xdut.y)=0.50 v(xdut.iref_pair)=0.52
+        v(xdut.cas)=0.87 v(xdut.bias_q1)=0.85
+        v(xdut.bias_q2)={vdd - 0.04} v(xdut.col)={vdd - 0.04} v(xdut.vcc_sw)={vdd - 0.03}
