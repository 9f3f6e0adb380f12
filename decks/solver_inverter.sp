* Inverter of the devices of dfxtp_1's output stage (X11 and X23), which solver agreement
* runs in the solver and in ngspice with the same ramps and load
.subckt solver_inverter A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
