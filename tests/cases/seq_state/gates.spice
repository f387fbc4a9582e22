.subckt gyrat_seq_gates clk rst_n count.1 count.0 busy VDD VSS
X451 count.1 clk _05_ rst_n VDD VSS sg13g2_dfrbpq_1
X452 busy clk _06_ rst_n VDD VSS sg13g2_dfrbpq_1
X453 _05_ busy VDD VSS sg13g2_inv_1
.ends
