* ---------------------------------------------------------------------------
* zanotch.spice -- image-reject LNA macro, top level
* ---------------------------------------------------------------------------

.subckt zanotch rf_in rf_out vcc vdd vss bias_en load_en negr_en
+ cap_trim6 cap_trim5 cap_trim4 cap_trim3 cap_trim2 cap_trim1 cap_trim0
+ tail_trim4 tail_trim3 tail_trim2 tail_trim1 tail_trim0
.param lb=3.25n le=0.1n lload=0.6n ltrap=0.93n
* Q2's base route, lengthened by the stability bench's kick case
.param bias_q2_length={route_bias_q2}

* The trap coil is cut from 1 nH by 70 pH for the 102 pH of routes in its
* loop (Xs_cas, Xr_cas, Xr_x_lead, Xr_y_lead, Xr_return). A pH of the coil moves the
* notch further than a pH of route, because x and y carry the pair's
* capacitance, so the smaller cut puts the notch back at the old codes
* (design notes, section 1.24). Route lengths are in um from the floorplan
* (design notes, section 7), set in spice/route.spice. lna_core is simulated
* extracted, so a route that starts at a device inside it is split at the
* cell's port: a strap with the inside stretch's inductance only, and a route
* outside.

* input pad
* The kit's bondpad subcircuit is empty, so the pad and its wire are an estimate.
Cpad      rf_in vss 60f
Xesd_hi   vcc rf_in vss diodevdd_2kv
Xesd_lo   vcc rf_in vss diodevss_2kv

* coils
XLB       lb_pad    lb_core   coil l={lb}
XLE       le_emit   vss       coil l={le}
XLload    vcc_coil  col_coil  coil l={lload}
XLtrap    x         y         coil l={ltrap}

* amplifier
Xcore     in emit cas col out bias_q1 bias_q2 vss lna_core
Xbias     vcc vss bias_on bias_on_b load_on load_on_b bias_q1_feed bias_q2_feed vcc_sw
+         iref_pair lna_bias

* trap
Xbank     cas_bank x_bank y_bank cap_trim6 cap_trim5 cap_trim4 cap_trim3 cap_trim2 cap_trim1 cap_trim0
+         bias_en vdd vss_bank notch_capbank
Xpair     x_pair y_pair iref_pair tail_trim4 tail_trim3 tail_trim2 tail_trim1 tail_trim0 negr_en
+         vdd vss negr_pair

* enables to the 1.8 V rail
Xshift_bias  bias_en bias_on bias_on_b vdd vcc vss level_shifter
Xshift_load  load_en load_on load_on_b vdd vcc vss level_shifter

* ---------------------------------------------------------------------------
* Routes
* ---------------------------------------------------------------------------

* signal path
Xr_pad       rf_in     lb_pad        vss  route  length={route_pad}     $ pad to LB
Xr_in        lb_core   in            vss  route  length={route_in}      $ LB to the DC block
Xs_emit      emit      emit_port          strap  length={strap_emit}    $ Q1's emitter to the port
Xr_emit      emit_port le_emit       vss  route  length={route_emit}    $ port to LE
Xr_col       col       col_coil      vss  route  length={route_col}     $ tank to Lload
Xr_vcc_sw    vcc_coil  vcc_sw        vss  route  length={route_vcc_sw}  $ Lload to its 40 pF
Xr_out       out       rf_out        vss  route  length={route_out}     $ output capacitor to the pin
Xr_bias_q1   bias_q1   bias_q1_feed  vss  route  length={route_bias_q1} $ the ballast to lna_core
Xr_bias_q2   bias_q2   bias_q2_feed  vss  route  length={bias_q2_length} $ Rfeed to lna_bias

* trap loop
Xs_cas       cas       cas_port           strap  length={strap_cas}     $ Q2's emitter to the port
Xr_cas       cas_port  cas_bank      vss  route  length={route_cas}     $ port to C_a
Xr_x_lead    x_bank    x             vss  route  length={route_x_lead}  $ C_a to Ltrap
Xr_y_lead    y_bank    y             vss  route  length={route_y_lead}  $ bank to Ltrap
Xr_return    vss_bank  vss                strap  length={strap_return}  $ bank to LE's ground end

* pair leads, outside the loop
Xr_x_pair    x_pair    x             vss  route  length={route_x_pair}
Xr_y_pair    y_pair    y             vss  route  length={route_y_pair}

* bias, enables and trim pins
Xw_iref      iref_pair  vss  wire  length={wire_iref}
Xw_bias_on   bias_on    vss  wire  length=20
Xw_bias_on_b bias_on_b  vss  wire  length=20
Xw_load_on   load_on    vss  wire  length=20
Xw_load_on_b load_on_b  vss  wire  length=20
Xw_bias_en   bias_en    vss  wire  length=520
Xw_load_en   load_en    vss  wire  length=120
Xw_negr_en   negr_en    vss  wire  length=30
Xw_cap6      cap_trim6  vss  wire  length=150
Xw_cap5      cap_trim5  vss  wire  length=150
Xw_cap4      cap_trim4  vss  wire  length=150
Xw_cap3      cap_trim3  vss  wire  length=150
Xw_cap2      cap_trim2  vss  wire  length=150
Xw_cap1      cap_trim1  vss  wire  length=150
Xw_cap0      cap_trim0  vss  wire  length=150
Xw_tail4     tail_trim4 vss  wire  length=35
Xw_tail3     tail_trim3 vss  wire  length=35
Xw_tail2     tail_trim2 vss  wire  length=35
Xw_tail1     tail_trim1 vss  wire  length=35
Xw_tail0     tail_trim0 vss  wire  length=35
.ends zanotch
