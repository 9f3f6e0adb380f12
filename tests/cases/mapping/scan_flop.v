// Scan flip-flop mapping design

// The scan select is a multiplexer in front of the register, because Verilog has no
// scan flop of its own. A library scan flop can only map it by absorbing that mux.
module scan_flop_design (input clock, input scan_enable, input scan_data, input data, output reg q);
  always @(posedge clock)
    q <= scan_enable ? scan_data : data;
endmodule
