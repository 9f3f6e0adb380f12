// Enable flip-flop mapping design

module enable_flop_design (input clock, input enable, input data, output reg q);
  always @(posedge clock)
    if (enable)
      q <= data;
endmodule
