* ---------------------------------------------------------------------------
* model_blocks.spice -- block figures of the model over both bands
* ---------------------------------------------------------------------------
* Included by benches/model.py after the corner's header, the cell netlists,
* the top level's coil values, the trimmed codes and block_run, which picks
* one of three runs: 1 the input stage, cascode node and load over both
* bands, 2 the bank alone at every cap code, 3 the trap at the cap codes of
* the variable grid_codes and every tail code. Every block draws its input
* current from its node, so the figures compose into the gain.

.include $ROOT/benches/fixture.spice
.csparam block_run={block_run}
.csparam vdd_core={vdd_core}

* supplies
Vcc      vcc 0 {vdd}
Vdd      vdd 0 {vdd_core}
Von      on  0 {vdd_core}

Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins

.if (block_run == 1)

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
* Cascode node without the trap: its impedance and the current into Q2
* ---------------------------------------------------------------------------

* The trap's strap and route from the node belong to the trap's run.
Rsrc_b   b_pad 0 50
Cpad_b   b_pad 0 60f
Xesdh_b  vcc b_pad 0 diodevdd_2kv
Xesdl_b  vcc b_pad 0 diodevss_2kv
XLB_b    b_lb_pad b_lb_core coil l={lb}
XLE_b    b_le_emit 0 coil l={le}
XLload_b b_vcc_coil b_col_coil coil l={lload}
Xcore_b  b_in b_emit b_cas b_col b_out b_bq1 b_bq2 0 lna_core
Xbias_b  vcc 0 vcc 0 vcc 0 b_bq1_feed b_bq2_feed b_vcc_sw b_iref lna_bias
Viref_b  b_iref 0 {iref_pair_v}
Xmixer_b b_rf_out 0 mixer_input

Xr_pad_b     b_pad        b_lb_pad     0  route  length={route_pad}
Xr_in_b      b_lb_core    b_in         0  route  length={route_in}
Xs_emit_b    b_emit       b_emit_port     strap  length={strap_emit}
Xr_emit_b    b_emit_port  b_le_emit    0  route  length={route_emit}
Xr_col_b     b_col        b_col_coil   0  route  length={route_col}
Xr_vcc_sw_b  b_vcc_coil   b_vcc_sw     0  route  length={route_vcc_sw}
Xr_out_b     b_out        b_rf_out     0  route  length={route_out}
Xr_bq1_b     b_bq1        b_bq1_feed   0  route  length={route_bias_q1}
Xr_bq2_b     b_bq2        b_bq2_feed   0  route  length={route_bias_q2}

* The source draws its current out of the node, so the node reads -Z.
Isink_b  b_cas 0 dc 0 ac 1
Vshort_b b_col b_short 0
Cshort_b b_short 0 1u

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

.elseif (block_run == 2)

* ---------------------------------------------------------------------------
* Bank alone: admittance at y, and C_a from cas into x
* ---------------------------------------------------------------------------

* y and x sit near the pair's gate-source voltage, as in the bank steps
* bench. The nodes that are not driven are held at AC ground.
Vy_y     y_y 0 dc 0.55 ac 1
Vx_y     y_x 0 0.55
Vcas_y   y_cas 0 0.8
Xbank_y  y_cas y_x y_y c6 c5 c4 c3 c2 c1 c0 on vdd 0 notch_capbank

Vcas_a   ca_cas 0 dc 0.8 ac 1
Vx_a     ca_x 0 0.55
Vy_a     ca_y 0 0.55
Xbank_a  ca_cas ca_x ca_y c6 c5 c4 c3 c2 c1 c0 on vdd 0 notch_capbank

.else

* ---------------------------------------------------------------------------
* Trap: impedance from the cascode node's strap to ground
* ---------------------------------------------------------------------------

Vcas_t   t_cas 0 dc 0 ac 1
Vnegr_t  t_negr 0 {vdd_core}
Viref_t  t_iref 0 {iref_pair_v}
XLtrap_t t_x t_y coil l={ltrap}
Xbank_t  t_cas_bank t_x_bank t_y_bank c6 c5 c4 c3 c2 c1 c0 on vdd t_vss_bank notch_capbank
Xpair_t  t_x_pair t_y_pair t_iref t4 t3 t2 t1 t0 t_negr vdd 0 negr_pair

Xs_cas_t     t_cas        t_cas_port      strap  length={strap_cas}
Xr_cas_t     t_cas_port   t_cas_bank   0  route  length={route_cas}
Xr_x_lead_t  t_x_bank     t_x          0  route  length={route_x_lead}
Xr_y_lead_t  t_y_bank     t_y          0  route  length={route_y_lead}
Xr_return_t  t_vss_bank   0               strap  length={strap_return}
Xr_x_pair_t  t_x_pair     t_x          0  route  length={route_x_pair}
Xr_y_pair_t  t_y_pair     t_y          0  route  length={route_y_pair}
Xw_iref_t    t_iref                    0  wire   length={wire_iref}

.endif

.control
set num_threads=1
set appendwrite

* ---------------------------------------------------------------------------
* Input stage, node and load
* ---------------------------------------------------------------------------

if block_run = 1
  ac lin 25 3.44e9 3.68e9
  let gm_re = real(-i(Vshort_a)/v(a_pad))
  let gm_im = imag(-i(Vshort_a)/v(a_pad))
  let node_re = real(-v(b_cas))
  let node_im = imag(-v(b_cas))
  let pass_re = real(-i(Vshort_b))
  let pass_im = imag(-i(Vshort_b))
  let load_re = real(v(c_rf_out))
  let load_im = imag(v(c_rf_out))
  wrdata model_band.txt gm_re gm_im node_re node_im pass_re pass_im load_re load_im
  destroy all

  ac lin 25 5.12e9 5.36e9
  let gm_re = real(-i(Vshort_a)/v(a_pad))
  let gm_im = imag(-i(Vshort_a)/v(a_pad))
  let node_re = real(-v(b_cas))
  let node_im = imag(-v(b_cas))
  let pass_re = real(-i(Vshort_b))
  let pass_im = imag(-i(Vshort_b))
  let load_re = real(v(c_rf_out))
  let load_im = imag(v(c_rf_out))
  wrdata model_band.txt gm_re gm_im node_re node_im pass_re pass_im load_re load_im
end

* ---------------------------------------------------------------------------
* Bank at every cap code
* ---------------------------------------------------------------------------

* The trim sources are stepped with alter, which keeps the circuit, where
* alterparam would reload it at every code.
if block_run = 2
  set code = 0
  while $code < 128
    let level = vdd_core*(floor($code/64) - 2*floor($code/128))
    alter @v.xtrim.vc6[dc] = $&level
    let level = vdd_core*(floor($code/32) - 2*floor($code/64))
    alter @v.xtrim.vc5[dc] = $&level
    let level = vdd_core*(floor($code/16) - 2*floor($code/32))
    alter @v.xtrim.vc4[dc] = $&level
    let level = vdd_core*(floor($code/8) - 2*floor($code/16))
    alter @v.xtrim.vc3[dc] = $&level
    let level = vdd_core*(floor($code/4) - 2*floor($code/8))
    alter @v.xtrim.vc2[dc] = $&level
    let level = vdd_core*(floor($code/2) - 2*floor($code/4))
    alter @v.xtrim.vc1[dc] = $&level
    let level = vdd_core*($code - 2*floor($code/2))
    alter @v.xtrim.vc0[dc] = $&level
    ac lin 1 3.56e9 3.56e9
    let y_re = real(-i(Vy_y))
    let y_im = imag(-i(Vy_y))
    let ca_re = real(i(Vx_a))
    let ca_im = imag(i(Vx_a))
    wrdata model_bank.txt y_re y_im ca_re ca_im
    destroy all
    let next = $code + 1
    set code = "$&next"
  end
end

* ---------------------------------------------------------------------------
* Trap at the grid's cap codes, every tail code, then the pair off
* ---------------------------------------------------------------------------

* One sweep holds both bands at 40 MHz steps, of which the bench keeps
* three frequencies in each. Newton from zero fails on the trap, and gmin
* stepping then takes about 1000 iterations with the 1 kOhm trim drive in
* place, while source stepping fails at ss_cold and falls back to a
* transient operating point that never ends, because the trap alone is an
* oscillator. 100 MOhm from every node to ground brings gmin stepping down
* to about 170 iterations and moves the notch by 2 kHz and the residual
* loss by 1 mOhm at tt.
if block_run = 3
  option rshunt=1e8 itl1=30
  foreach code $grid_codes
    let level = vdd_core*(floor($code/64) - 2*floor($code/128))
    alter @v.xtrim.vc6[dc] = $&level
    let level = vdd_core*(floor($code/32) - 2*floor($code/64))
    alter @v.xtrim.vc5[dc] = $&level
    let level = vdd_core*(floor($code/16) - 2*floor($code/32))
    alter @v.xtrim.vc4[dc] = $&level
    let level = vdd_core*(floor($code/8) - 2*floor($code/16))
    alter @v.xtrim.vc3[dc] = $&level
    let level = vdd_core*(floor($code/4) - 2*floor($code/8))
    alter @v.xtrim.vc2[dc] = $&level
    let level = vdd_core*(floor($code/2) - 2*floor($code/4))
    alter @v.xtrim.vc1[dc] = $&level
    let level = vdd_core*($code - 2*floor($code/2))
    alter @v.xtrim.vc0[dc] = $&level

    set tail = 0
    while $tail < 33
      if $tail < 32
        alter vnegr_t = $&vdd_core
        let level = vdd_core*(floor($tail/16) - 2*floor($tail/32))
        alter @v.xtrim.vt4[dc] = $&level
        let level = vdd_core*(floor($tail/8) - 2*floor($tail/16))
        alter @v.xtrim.vt3[dc] = $&level
        let level = vdd_core*(floor($tail/4) - 2*floor($tail/8))
        alter @v.xtrim.vt2[dc] = $&level
        let level = vdd_core*(floor($tail/2) - 2*floor($tail/4))
        alter @v.xtrim.vt1[dc] = $&level
        let level = vdd_core*($tail - 2*floor($tail/2))
        alter @v.xtrim.vt0[dc] = $&level
      else
        alter vnegr_t = 0
      end
      ac lin 49 3.44e9 5.36e9
      let z_re = real(-1/i(Vcas_t))
      let z_im = imag(-1/i(Vcas_t))
      wrdata model_trap.txt z_re z_im
      destroy all
      let next = $tail + 1
      set tail = "$&next"
    end
  end
end
.endc
