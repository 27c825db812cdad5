* ---------------------------------------------------------------------------
* liberty_order.spice -- mapped netlist in Liberty pin order
* ---------------------------------------------------------------------------

.SUBCKT sequencer clk rst_n enable bias_en load_en negr_en ready VDD VSS
X0 on 1 sg13g2_inv_1
X1 negr_en 2 sg13g2_inv_1
X2 ready 3 sg13g2_inv_1
X3 bias_en 4 sg13g2_inv_1
X4 on was_on 5 sg13g2_nand2_1
X5 on was_on 6 sg13g2_xor2_1
X6 bias_en count.1 load_en 7 sg13g2_a21o_1
X7 negr_en ready 8 sg13g2_nor2_1
X8 on negr_en ready 9 sg13g2_nor3_1
X9 9 10 sg13g2_inv_1
X10 load_en count.1 11 sg13g2_nand2_1
X11 count.0 7 9 11 12 sg13g2_nand4_1
X12 ready negr_en 13 sg13g2_nand2b_1
X13 count.0 count.1 14 sg13g2_and2_1
X14 on bias_en count.0 count.1 15 sg13g2_nand4_1
X15 load_en 13 15 16 sg13g2_a21o_1
X16 12 16 count.2 17 sg13g2_a21o_1
X17 on load_en bias_en 18 sg13g2_nand3_1
X18 count.0 count.1 count.2 19 sg13g2_nand3_1
X19 negr_en 18 19 20 sg13g2_nor3_1
X20 20 21 sg13g2_inv_1
X21 17 21 6 22 sg13g2_a21oi_1
X22 17 21 6 23 sg13g2_a21o_1
X23 on bias_en 9 24 sg13g2_a21oi_1
X24 24 25 sg13g2_inv_1
X25 load_en bias_en 10 26 sg13g2_nor3_1
X26 6 26 27 sg13g2_nor2_1
X27 2 3 18 28 sg13g2_or3_1
X28 23 25 27 28 29 sg13g2_nand4_1
X29 count.0 count.1 30 sg13g2_nor2_1
X30 14 29 30 31 sg13g2_nor3_1
X31 count.0 29 32 sg13g2_nor2_1
X32 count.2 14 33 sg13g2_xnor2_1
X33 29 33 34 sg13g2_nor2_1
X34 was_on count.2 enable sync_first 35 sg13g2_nor4_1
X35 26 30 35 awake sg13g2_nand3_1
X36 on 8 36 sg13g2_nor2_1
X37 on 8 18 37 sg13g2_o21ai_1
X38 22 24 37 38 sg13g2_o21ai_1
X39 2 38 36 39 sg13g2_a21oi_1
X40 17 21 5 40 sg13g2_a21oi_1
X41 load_en 23 40 41 sg13g2_a21o_1
X42 4 22 on 42 sg13g2_o21ai_1
X43 1 load_en 23 25 36 43 sg13g2_a221oi_1
X44 4 43 42 44 sg13g2_o21ai_1
X45 negr_en ready on 45 sg13g2_o21ai_1
X46 3 38 45 46 sg13g2_a21oi_1
X47 stoppable_clk awake gated_clk sg13g2_lgcp_1
X48 clk awake stoppable_clk sg13g2_and2_1
X49 gated_clk enable rst_n sync_first sg13g2_dfrbpq_1
X50 gated_clk 41 rst_n load_en sg13g2_dfrbpq_1
X51 gated_clk sync_first rst_n on sg13g2_dfrbpq_1
X52 gated_clk 39 rst_n negr_en sg13g2_dfrbpq_1
X53 gated_clk 44 rst_n bias_en sg13g2_dfrbpq_1
X54 gated_clk 32 rst_n count.0 sg13g2_dfrbpq_1
X55 gated_clk 34 rst_n count.2 sg13g2_dfrbpq_1
X56 gated_clk 31 rst_n count.1 sg13g2_dfrbpq_1
X57 gated_clk on rst_n was_on sg13g2_dfrbpq_1
X58 gated_clk 46 rst_n ready sg13g2_dfrbpq_1
.ENDS sequencer
