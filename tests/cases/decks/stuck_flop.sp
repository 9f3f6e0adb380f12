* Flop stand-in whose Q never leaves ground
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
rhold Q VGND 1k
rclk CLK VGND 1meg
rdata D VGND 1meg
.ends
