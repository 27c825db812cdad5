* ---------------------------------------------------------------------------
* zanotch.spice -- image-reject LNA macro, top level
* ---------------------------------------------------------------------------

.subckt zanotch rf_in rf_out vcc vdd vss bias_en load_en negr_en
+ cap_trim6 cap_trim5 cap_trim4 cap_trim3 cap_trim2 cap_trim1 cap_trim0
+ tail_trim4 tail_trim3 tail_trim2 tail_trim1 tail_trim0
.param lb=3.55n le=0.1n lload=0.6n ltrap=1n

* input pad
* The kit's bondpad subcircuit is empty, so the pad and its wire are an estimate.
Cpad      rf_in vss 60f
Xesd_hi   vcc rf_in vss diodevdd_2kv
Xesd_lo   vcc rf_in vss diodevss_2kv

* coils
XLB       rf_in  in     coil l={lb}
XLE       emit   vss    coil l={le}
XLload    vcc_sw col    coil l={lload}
XLtrap    x      y      coil l={ltrap}

* amplifier
Xcore     in emit cas col rf_out bias_q1 bias_q2 vss lna_core
Xbias     vcc vss bias_on bias_on_b load_on load_on_b bias_q1 bias_q2 vcc_sw iref_pair lna_bias

* trap
Xbank     cas x y cap_trim6 cap_trim5 cap_trim4 cap_trim3 cap_trim2 cap_trim1 cap_trim0 bias_en vdd vss
+         notch_capbank
Xpair     x y iref_pair tail_trim4 tail_trim3 tail_trim2 tail_trim1 tail_trim0 negr_en vdd vss
+         negr_pair

* enables to the 1.8 V rail
Xshift_bias  bias_en bias_on bias_on_b vdd vcc vss level_shifter
Xshift_load  load_en load_on load_on_b vdd vcc vss level_shifter
.ends zanotch
