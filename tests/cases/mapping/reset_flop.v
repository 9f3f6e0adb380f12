// Flip-flop with reset mapping design

module reset_flop_design (input clock, input reset_n, input data, output reg q);
  always @(posedge clock or negedge reset_n)
    if (!reset_n)
      q <= 1'b0;
    else
      q <= data;
endmodule
