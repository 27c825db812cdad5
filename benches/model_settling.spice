* ---------------------------------------------------------------------------
* model_settling.spice -- load supply and pair time constants of the model
* ---------------------------------------------------------------------------
* Included by benches/model.py after the corner's header, the cell netlists,
* the top level's coil values and the trimmed codes.

.include $ROOT/benches/fixture.spice

* supplies
Vcc      vcc 0 {vdd}
Vdd      vdd 0 {vdd_core}
Von      on  0 {vdd_core}

Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins

* ---------------------------------------------------------------------------
* Load supply: header closed at 20 ns with the bias up
* ---------------------------------------------------------------------------

Vload_l  l_load 0 pwl(0 0 20n 0 21n {vdd})
Eload_l  l_load_b 0 vcc l_load 1
Rsrc_l   l_pad 0 50
XLB_l    l_lb_pad l_lb_core coil l={lb}
XLE_l    l_le_emit 0 coil l={le}
XLload_l l_vcc_coil l_col_coil coil l={lload}
Xcore_l  l_in l_emit l_cas l_col l_out l_bq1 l_bq2 0 lna_core
Xbias_l  vcc 0 vcc 0 l_load l_load_b l_bq1_feed l_bq2_feed l_vcc_sw l_iref lna_bias
Viref_l  l_iref 0 {iref_pair_v}
Xmixer_l l_rf_out 0 mixer_input

Xr_pad_l     l_pad        l_lb_pad     0  route  length={route_pad}
Xr_in_l      l_lb_core    l_in         0  route  length={route_in}
Xs_emit_l    l_emit       l_emit_port     strap  length={strap_emit}
Xr_emit_l    l_emit_port  l_le_emit    0  route  length={route_emit}
Xr_col_l     l_col        l_col_coil   0  route  length={route_col}
Xr_vcc_sw_l  l_vcc_coil   l_vcc_sw     0  route  length={route_vcc_sw}
Xr_out_l     l_out        l_rf_out     0  route  length={route_out}
Xr_bq1_l     l_bq1        l_bq1_feed   0  route  length={route_bias_q1}
Xr_bq2_l     l_bq2        l_bq2_feed   0  route  length={route_bias_q2}

* ---------------------------------------------------------------------------
* Pair with its bank: negr_en at 20 ns with the bias and load up
* ---------------------------------------------------------------------------

* The trap is in place as in the macro: C_a on the cascode node through its
* route, the coil between x and y and the bank's ground return. A resistor
* tying x to y in the coil's place, with C_a grounded, closed the pair's
* leads (290 pH) into a 16 GHz tank that the pair drove into oscillation
* (design notes, section 1.28).
Vnegr_p  p_negr 0 pwl(0 0 20n 0 21n {vdd_core})
Vpair_p  p_vdd 0 {vdd_core}
Rsrc_p   p_pad 0 50
XLB_p    p_lb_pad p_lb_core coil l={lb}
XLE_p    p_le_emit 0 coil l={le}
XLload_p p_vcc_coil p_col_coil coil l={lload}
Xcore_p  p_in p_emit p_cas p_col p_out p_bq1 p_bq2 0 lna_core
Xbias_p  vcc 0 vcc 0 vcc 0 p_bq1_feed p_bq2_feed p_vcc_sw p_iref lna_bias
Xmixer_p p_rf_out 0 mixer_input
XLtrap_p p_x p_y coil l={ltrap}
Xbank_p  p_cas_bank p_x_bank p_y_bank c6 c5 c4 c3 c2 c1 c0 on vdd p_vss_bank notch_capbank
Xpair_p  p_x_pair p_y_pair p_iref t4 t3 t2 t1 t0 p_negr p_vdd 0 negr_pair

Xr_pad_p     p_pad        p_lb_pad     0  route  length={route_pad}
Xr_in_p      p_lb_core    p_in         0  route  length={route_in}
Xs_emit_p    p_emit       p_emit_port     strap  length={strap_emit}
Xr_emit_p    p_emit_port  p_le_emit    0  route  length={route_emit}
Xr_col_p     p_col        p_col_coil   0  route  length={route_col}
Xr_vcc_sw_p  p_vcc_coil   p_vcc_sw     0  route  length={route_vcc_sw}
Xr_out_p     p_out        p_rf_out     0  route  length={route_out}
Xr_bq1_p     p_bq1        p_bq1_feed   0  route  length={route_bias_q1}
Xr_bq2_p     p_bq2        p_bq2_feed   0  route  length={route_bias_q2}
Xs_cas_p     p_cas        p_cas_port      strap  length={strap_cas}
Xr_cas_p     p_cas_port   p_cas_bank   0  route  length={route_cas}
Xr_x_lead_p  p_x_bank     p_x          0  route  length={route_x_lead}
Xr_y_lead_p  p_y_bank     p_y          0  route  length={route_y_lead}
Xr_return_p  p_vss_bank   0               strap  length={strap_return}
Xr_x_pair_p  p_x_pair     p_x          0  route  length={route_x_pair}
Xr_y_pair_p  p_y_pair     p_y          0  route  length={route_y_pair}
Xw_iref_p    p_iref                    0  wire   length={wire_iref}

.control
set num_threads=1
save v(l_vcc_sw) i(Vpair_p)
tran 0.1n 400n 0 0.2n

* load supply, 1 - 1/e of its rise
meas tran supply_start find v(l_vcc_sw) at=19n
meas tran supply_final avg v(l_vcc_sw) from=350n to=400n
let supply_level = (v(l_vcc_sw) - supply_start)/(supply_final - supply_start)
meas tran supply_at when supply_level=0.632 rise=1
let tau_load_ns = 1e9*(supply_at - 20.5e-9)
echo "tau_load_ns = $&tau_load_ns"

* pair current, 1 % settling
* The reference draws the same current before and after negr_en, so the
* current drawn before the edge is taken off. The time constant is the one
* whose first-order step reaches 1 % when the pair does, because the notch
* depends on the last percent of the current.
meas tran reference find i(Vpair_p) at=19n
let pair = reference - i(Vpair_p)
meas tran pair_final avg pair from=350n to=400n
let pair_error = abs(pair/pair_final - 1)
meas tran pair_settled_at when pair_error=0.01 cross=last
let tau_pair_ns = 1e9*(pair_settled_at - 20.5e-9)/ln(100)
let pair_ma = 1e3*pair_final
echo "pair_ma = $&pair_ma"
echo "tau_pair_ns = $&tau_pair_ns"
.endc
