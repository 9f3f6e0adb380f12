// Flip-flop mapping design

module flop_design (input clock, input data, output reg q);
  always @(posedge clock)
    q <= data;
endmodule
