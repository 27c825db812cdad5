Zanotch sequencer_clocked deck: synthesised sequencer clocked through a sequence
* ---------------------------------------------------------------------------
* sequencer_clocked.sp -- sequencer cells alone through power-up and down
* ---------------------------------------------------------------------------

* options of the pd_from_on bench that clocked these cells
.option method=gear rshunt=1e12 itl4=100 reltol=1e-3

* supply
Vdd      vdd 0 {vdd_core}

* clock, reset and enable through 50 Ohm
Vclk     clk_drive 0 pulse(0 {vdd_core} 10n 1n 1n 11.5n 25n)
Vrst     rst_drive 0 pwl(0 0 40n 0 41n {vdd_core})
Venable  enable_drive 0 pwl(0 0 60n 0 61n {vdd_core} 1u {vdd_core} 1.001u 0)
Rclk     clk_drive clk 50
Rrst     rst_drive rst_n 50
Renable  enable_drive enable 50
Cclk     clk 0 100f
Crst     rst_n 0 10f
Cenable  enable 0 10f

* synthesised sequencer and kit buffers
Xseq        clk rst_n enable bias_raw load_raw negr_raw ready_raw vdd 0 sequencer
Xbuf_bias   bias_en bias_raw  vdd 0 sg13g2_buf_2
Xbuf_load   load_en load_raw  vdd 0 sg13g2_buf_2
Xbuf_negr   negr_en negr_raw  vdd 0 sg13g2_buf_2
Xbuf_ready  ready   ready_raw vdd 0 sg13g2_buf_2
Cready      ready   0 10f

.control
set num_threads=1
save v(clk) v(enable) v(bias_en) v(ready)
tran 1n 1.5u 0 1n
meas tran ready_on when v(ready)=0.6 rise=1
meas tran bias_off when v(bias_en)=0.6 fall=1
let ready_ns = 1e9 * ready_on
let bias_off_ns = 1e9 * bias_off
echo "ready_ns = $&ready_ns"
echo "bias_off_ns = $&bias_off_ns"
.endc
.end
