* ---------------------------------------------------------------------------
* garbled.spice -- netlist cut off in an instance line
* ---------------------------------------------------------------------------

.SUBCKT sequencer clk rst_n enable bias_en load_en negr_en ready VDD VSS
X0 1 on VDD VSS sg13g2_inv_1
X1 2 negr_en VDD VSS sg13g2_inv_1
X2 3 ready VDD VSS sg13g2_inv_1
X3 4 bias_en VDD VSS sg13g2_inv_1
X4 5 on was_on VDD VSS sg13g2_nand2_1
X5 6 on was_on VDD VSS sg13g2_xor2_1
X6 7 bias_en count.1 load_en VDD VSS sg13g2_a21o_1
X7 8 negr_en ready VDD VSS sg13g2_nor2_1
X8 9 on negr_en ready VDD VSS sg13g2_nor3_1
X9 10 9 VDD VSS sg13g2_inv_1
X10 11 load_en count.1 VDD VSS sg13g2_nand2_1
X11 12 count.0 7 9 11 VDD VSS sg13g2_nand4_1
X12 13 ready negr_en VDD VSS sg13g2_nand2b_1
X13 14 count.0 count.1 VDD VSS sg13g2_and2_1
X14 15 on bias_en count.0 count.1 VDD VSS sg13g2_nand4_1
X15 16 load_en 13 15 VDD VSS sg13g2_a21o_1
X16 17 12 16 count.2 VDD VSS sg13g2_a21o_1
X17 18 on load_en bias_en VDD VSS sg13g2_nand3_1
X18 19 count.0 count.1 count.2 VDD VSS sg13g2_nand3_1
X19 20 negr_en 18 19 VDD VSS sg13g2_nor3_1
X20 21 20 VDD VSS sg13g2_inv_1
X21 22 17 21 6 VDD VSS sg13g2_a21oi_1
X22 23 17 21 6 VDD VSS sg13g2_a21o_1
X23 24 on bias_en 9 VDD VSS sg13g2_a21oi_1
X24 25 24 VDD VSS sg13g2_inv_1
X25 26 load_en bias_en 10 VDD VSS sg13g2_nor3_1
X26 27 6 26 VDD VSS sg13g2_nor2_1
X27 28 2 3 18 VDD VSS sg13g2_or3_1
X28 29 23 25 27 28 VDD VSS sg13g2_nand4_1
X29 30 count.0 count.1 VDD VSS sg13g2_nor2_1
X30 31 14 29 30 VDD VSS sg13g2_nor3_1
X31 32 count.0 29 VDD VSS sg13g2_nor2_1
X32 33 count.2 14 VDD VSS sg13g2_xnor2_1
X33 34 29 33 VDD VSS sg13g2_nor2_1
X34 35 was_on count.2 enable sync_first VDD VSS sg13g2_nor4_1
X35 awake 26 30 35 VDD VSS sg13g2_nand3_1
X36 36 on 8 VDD VSS sg13g2_nor2_1
X37 37 on 8 18 VDD VSS sg13g2_o21ai_1
X38 38 22 24 37 VDD VSS sg13g2_o21ai_1
X39 39 2 38 36 VDD VSS sg13g2_a21oi_1
X40 40 17 21 5 VDD VSS sg13g2_a21oi_1
X41 41 load_en 23 40 VDD VSS sg13g2_a21o_1
X42 42 4 22 on VDD VSS sg13g2_o21ai_1
X43 43 1 load_en 23 25 36 VDD VSS sg13g2_a221oi_1
X44 44 4 43 42 VDD VSS sg13g2_o21ai_1
X45 45 negr_en ready on VDD VSS sg13g2_o21ai_1
X46 46 3 38 45 VDD VSS sg13g2_a21oi_1
X47 gated_clk stoppable_clk awake VDD VSS sg13g2_lgcp_1
X48 stoppable_clk clk awake VDD VSS sg13g2_and2_1
X49 sync_first gated_clk enable rs
