module gyrat_seq_gates(clk, rst_n, count, busy);
  input clk;
  input rst_n;
  output [1:0] count;
  output busy;
  wire _05_;
  wire _06_;
  sg13g2_dfrbpq_1 _1451_ (
    .CLK(clk),
    .D(_05_),
    .Q(count[1]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _1452_ (
    .CLK(clk),
    .D(_06_),
    .Q(\busy ),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 _1453_ (
    .A(busy),
    .Y(_05_)
  );
endmodule
