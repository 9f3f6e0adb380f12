// Latch mapping design

module latch_design (input gate, input data, output reg q);
  always @*
    if (gate)
      q = data;
endmodule
