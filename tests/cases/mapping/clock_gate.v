// Clock gate mapping design

// The enabled register is what clockgate turns into a gate and a plain register.
module clock_gate_design (input clock, input enable, input data, output reg q);
  always @(posedge clock)
    if (enable)
      q <= data;
endmodule
