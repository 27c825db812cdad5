* ---------------------------------------------------------------------------
* model_blocks.spice -- block figures of the model at the trimmed codes
* ---------------------------------------------------------------------------
* Included by benches/model.py after the corner's header, the cell netlists,
* the top level's coil values and the trimmed codes. Every block draws its
* input current from its node, so the three figures multiply into the gain.

.include $ROOT/benches/fixture.spice

* supplies
Vcc      vcc 0 {vdd}
Vdd      vdd 0 {vdd_core}
Von      on  0 {vdd_core}

Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins

* ---------------------------------------------------------------------------
* Input stage: pad to Q1's collector, cascode node shorted
* ---------------------------------------------------------------------------

Vsrc_a   src_a 0 dc 0 ac 1
Rsrc_a   src_a a_pad 50
Cpad_a   a_pad 0 60f
Xesdh_a  vcc a_pad 0 diodevdd_2kv
Xesdl_a  vcc a_pad 0 diodevss_2kv
XLB_a    a_lb_pad a_lb_core coil l={lb}
XLE_a    a_le_emit 0 coil l={le}
XLload_a a_vcc_coil a_col_coil coil l={lload}
Xcore_a  a_in a_emit a_cas a_col a_out a_bq1 a_bq2 0 lna_core
Xbias_a  vcc 0 vcc 0 vcc 0 a_bq1_feed a_bq2_feed a_vcc_sw a_iref lna_bias
Viref_a  a_iref 0 {iref_pair_v}
Xmixer_a a_rf_out 0 mixer_input

Xr_pad_a     a_pad        a_lb_pad     0  route  length={route_pad}
Xr_in_a      a_lb_core    a_in         0  route  length={route_in}
Xs_emit_a    a_emit       a_emit_port     strap  length={strap_emit}
Xr_emit_a    a_emit_port  a_le_emit    0  route  length={route_emit}
Xr_col_a     a_col        a_col_coil   0  route  length={route_col}
Xr_vcc_sw_a  a_vcc_coil   a_vcc_sw     0  route  length={route_vcc_sw}
Xr_out_a     a_out        a_rf_out     0  route  length={route_out}
Xr_bq1_a     a_bq1        a_bq1_feed   0  route  length={route_bias_q1}
Xr_bq2_a     a_bq2        a_bq2_feed   0  route  length={route_bias_q2}

* AC short at the cascode node
Vshort_a a_cas a_short 0
Cshort_a a_short 0 1u

* ---------------------------------------------------------------------------
* Cascode node: current into Q2 against the trap, pair on and off
* ---------------------------------------------------------------------------

.subckt model_node cas col pad vcc vdd on negr_en
+ c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0
Rsrc     pad 0 50
Cpad     pad 0 60f
Xesdh    vcc pad 0 diodevdd_2kv
Xesdl    vcc pad 0 diodevss_2kv
XLB      lb_pad lb_core coil l={lb}
XLE      le_emit 0 coil l={le}
XLload   vcc_coil col_coil coil l={lload}
XLtrap   x y coil l={ltrap}
Xcore    in emit cas col out bq1 bq2 0 lna_core
Xbias    vcc 0 vcc 0 vcc 0 bq1_feed bq2_feed vcc_sw iref lna_bias
Xbank    cas_bank x_bank y_bank c6 c5 c4 c3 c2 c1 c0 on vdd vss_bank notch_capbank
Xpair    x_pair y_pair iref t4 t3 t2 t1 t0 negr_en vdd 0 negr_pair
Xmixer   rf_out 0 mixer_input

Xr_pad     pad        lb_pad     0  route  length={route_pad}
Xr_in      lb_core    in         0  route  length={route_in}
Xs_emit    emit       emit_port     strap  length={strap_emit}
Xr_emit    emit_port  le_emit    0  route  length={route_emit}
Xr_col     col        col_coil   0  route  length={route_col}
Xr_vcc_sw  vcc_coil   vcc_sw     0  route  length={route_vcc_sw}
Xr_out     out        rf_out     0  route  length={route_out}
Xr_bq1     bq1        bq1_feed   0  route  length={route_bias_q1}
Xr_bq2     bq2        bq2_feed   0  route  length={route_bias_q2}
Xs_cas     cas        cas_port      strap  length={strap_cas}
Xr_cas     cas_port   cas_bank   0  route  length={route_cas}
Xr_x_lead  x_bank     x          0  route  length={route_x_lead}
Xr_y_lead  y_bank     y          0  route  length={route_y_lead}
Xr_return  vss_bank   0             strap  length={strap_return}
Xr_x_pair  x_pair     x          0  route  length={route_x_pair}
Xr_y_pair  y_pair     y          0  route  length={route_y_pair}
Xw_iref    iref                  0  wire   length={wire_iref}
.ends model_node

Xnode_b  b_cas b_col b_pad vcc vdd on on
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 model_node
Isink_b  b_cas 0 dc 0 ac 1
Vshort_b b_col b_short 0
Cshort_b b_short 0 1u

Xnode_o  o_cas o_col o_pad vcc vdd on 0
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 model_node
Isink_o  o_cas 0 dc 0 ac 1
Vshort_o o_col o_short 0
Cshort_o o_short 0 1u

* ---------------------------------------------------------------------------
* Load: Q2's collector to the mixer input
* ---------------------------------------------------------------------------

Rsrc_c   c_pad 0 50
Cpad_c   c_pad 0 60f
Xesdh_c  vcc c_pad 0 diodevdd_2kv
Xesdl_c  vcc c_pad 0 diodevss_2kv
XLB_c    c_lb_pad c_lb_core coil l={lb}
XLE_c    c_le_emit 0 coil l={le}
XLload_c c_vcc_coil c_col_coil coil l={lload}
Xcore_c  c_in c_emit c_cas c_col c_out c_bq1 c_bq2 0 lna_core
Xbias_c  vcc 0 vcc 0 vcc 0 c_bq1_feed c_bq2_feed c_vcc_sw c_iref lna_bias
Viref_c  c_iref 0 {iref_pair_v}
Xmixer_c c_rf_out 0 mixer_input

Xr_pad_c     c_pad        c_lb_pad     0  route  length={route_pad}
Xr_in_c      c_lb_core    c_in         0  route  length={route_in}
Xs_emit_c    c_emit       c_emit_port     strap  length={strap_emit}
Xr_emit_c    c_emit_port  c_le_emit    0  route  length={route_emit}
Xr_col_c     c_col        c_col_coil   0  route  length={route_col}
Xr_vcc_sw_c  c_vcc_coil   c_vcc_sw     0  route  length={route_vcc_sw}
Xr_out_c     c_out        c_rf_out     0  route  length={route_out}
Xr_bq1_c     c_bq1        c_bq1_feed   0  route  length={route_bias_q1}
Xr_bq2_c     c_bq2        c_bq2_feed   0  route  length={route_bias_q2}
Isink_c  c_col 0 dc 0 ac 1

.control
set num_threads=1

* figures, each as real and imaginary parts
ac lin 3 3.49e9 3.51e9
let gm = -i(Vshort_a)/v(a_pad)
let share = -i(Vshort_b)
let share_off = -i(Vshort_o)
let load_z = v(c_rf_out)
let gm_re = real(gm)
let gm_im = imag(gm)
let share_re = real(share)
let share_im = imag(share)
let share_off_re = real(share_off)
let share_off_im = imag(share_off)
let load_re = real(load_z)
let load_im = imag(load_z)
wrdata model_image.txt gm_re gm_im share_re share_im share_off_re share_off_im load_re load_im

ac lin 1 5.2e9 5.2e9
let gm = -i(Vshort_a)/v(a_pad)
let share = -i(Vshort_b)
let share_off = -i(Vshort_o)
let load_z = v(c_rf_out)
let gm_re = real(gm)
let gm_im = imag(gm)
let share_re = real(share)
let share_im = imag(share)
let share_off_re = real(share_off)
let share_off_im = imag(share_off)
let load_re = real(load_z)
let load_im = imag(load_z)
wrdata model_wanted.txt gm_re gm_im share_re share_im share_off_re share_off_im load_re load_im
.endc
