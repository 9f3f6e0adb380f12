# Table playback of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check tables at 6f84205, ngspice 45, 8 cores, 2026-12-23 16:13 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f1cb1), with the playback session read from the ngspice cache.

Each device's table file is read through the product's reader and compared with ngspice operating points that no table used. Every point lies off every grid line of both tables (50 mV for current, 100 mV for capacitance, 100 mV in Vbs): one point in each of the regions below, one in the first and one in the last interval of every axis, and full drive on the grid, which sets the floors. A p-channel device takes the regions' voltages mirrored. A value passes when it lies within 5% of ngspice's or within the floor, 1% of the device's on-current (currents) or of its gate capacitance (capacitances) at full drive, whichever is larger.

| region | Vgs (V) | Vds (V) | Vbs (V) |
|---|---|---|---|
| saturation | 1.23 | 1.47 | -0.27 |
| linear | 1.57 | 0.13 | -0.43 |
| cut-off | 0.12 | 1.33 | -0.64 |
| reverse, drain below source | 0.93 | -0.77 | -0.36 |
| held off, gate a supply low | -1.57 | 0.86 | -1.43 |

The worst value of each quantity over all devices, by its error against its bound:

| quantity | device | region | Vgs | Vds | Vbs | ngspice | table | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| current | sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | linear | 1.57 | 0.13 | -0.43 | 45.14 uA | 44.9 uA | 0.2352 uA | 2.257 uA | pass |
| gate capacitance | sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | linear | -1.57 | -0.13 | 0.43 | 1.317 fF | 1.314 fF | 0.003175 fF | 0.06586 fF | pass |
| drain capacitance | sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | linear | -1.57 | -0.13 | 0.43 | 0.8649 fF | 0.8568 fF | 0.008106 fF | 0.04325 fF | pass |
| source capacitance | sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | reverse, drain below source | -0.93 | 0.77 | 0.36 | 0.1271 fF | 0.1274 fF | 0.0002391 fF | 0.006356 fF | pass |
| bulk capacitance | sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.7739 fF | 0.7752 fF | 0.001332 fF | 0.03869 fF | pass |

The worst value of each device and quantity:

| device | quantity | region | Vgs | Vds | Vbs | ngspice | table | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | current | linear | 1.57 | 0.13 | -0.43 | 39.99 uA | 39.8 uA | 0.1825 uA | 1.999 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3684 fF | 0.3688 fF | 0.0004124 fF | 0.01842 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.37 fF | 0.3683 fF | 0.001683 fF | 0.0185 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | source capacitance | reverse, drain below source | 0.93 | -0.77 | -0.36 | 0.189 fF | 0.1893 fF | 0.0003091 fF | 0.00945 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.2583 fF | 0.2586 fF | 0.0003225 fF | 0.01292 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | current | linear | 1.57 | 0.13 | -0.43 | 64.33 uA | 64.03 uA | 0.302 uA | 3.216 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.5607 fF | 0.5614 fF | 0.0006756 fF | 0.02804 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.5764 fF | 0.5736 fF | 0.002805 fF | 0.02882 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | source capacitance | reverse, drain below source | 0.93 | -0.77 | -0.36 | 0.2883 fF | 0.2888 fF | 0.0004797 fF | 0.01442 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.3922 fF | 0.3927 fF | 0.0004792 fF | 0.01961 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | current | linear | 1.57 | 0.13 | -0.43 | 65.7 uA | 65.39 uA | 0.309 uA | 3.285 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.5695 fF | 0.5701 fF | 0.000687 fF | 0.02847 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.5854 fF | 0.5826 fF | 0.00285 fF | 0.02927 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | source capacitance | reverse, drain below source | 0.93 | -0.77 | -0.36 | 0.2928 fF | 0.2933 fF | 0.0004874 fF | 0.01464 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.3984 fF | 0.3988 fF | 0.0004866 fF | 0.01992 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | current | linear | -1.57 | -0.13 | 0.43 | -8.549 uA | -8.512 uA | 0.03714 uA | 0.5544 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.2542 fF | 0.2548 fF | 0.0006038 fF | 0.01271 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.3575 fF | 0.3548 fF | 0.002712 fF | 0.01787 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | source capacitance | reverse, drain below source | -0.93 | 0.77 | 0.36 | 0.1271 fF | 0.1274 fF | 0.0002391 fF | 0.006356 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.32 fF | 0.3205 fF | 0.0004997 fF | 0.016 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | current | linear | -1.57 | -0.13 | 0.43 | -13.29 uA | -13.23 uA | 0.05929 uA | 0.8521 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.3872 fF | 0.3881 fF | 0.0009133 fF | 0.01936 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.5532 fF | 0.5489 fF | 0.004292 fF | 0.02766 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | source capacitance | reverse, drain below source | -0.93 | 0.77 | 0.36 | 0.1923 fF | 0.1926 fF | 0.0003154 fF | 0.009614 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.4874 fF | 0.4881 fF | 0.0007583 fF | 0.02437 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | current | linear | -1.57 | -0.13 | 0.43 | -15.75 uA | -15.67 uA | 0.0726 uA | 1.005 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.456 fF | 0.4571 fF | 0.001052 fF | 0.0228 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.6489 fF | 0.6436 fF | 0.005379 fF | 0.03245 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.4599 fF | 0.4606 fF | 0.0007446 fF | 0.02299 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.5743 fF | 0.5753 fF | 0.0009254 fF | 0.02872 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | current | linear | -1.57 | -0.13 | 0.43 | -21.03 uA | -20.93 uA | 0.103 uA | 1.337 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | gate capacitance | linear | -1.57 | -0.13 | 0.43 | 1.317 fF | 1.314 fF | 0.003175 fF | 0.06586 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.8649 fF | 0.8568 fF | 0.008106 fF | 0.04325 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.6175 fF | 0.6185 fF | 0.001003 fF | 0.03087 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.7739 fF | 0.7752 fF | 0.001332 fF | 0.03869 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | current | linear | 1.57 | 0.13 | -0.43 | 45.14 uA | 44.9 uA | 0.2352 uA | 2.257 uA | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3142 fF | 0.3146 fF | 0.0003663 fF | 0.01571 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.3429 fF | 0.3415 fF | 0.001429 fF | 0.01715 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | source capacitance | linear | 1.57 | 0.13 | -0.43 | 0.2673 fF | 0.2676 fF | 0.0003016 fF | 0.01337 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.2194 fF | 0.2196 fF | 0.0002588 fF | 0.01097 fF | pass |

8 of 8 devices lie within the bounds at all 320 values. Table files: build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.42_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.64_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.65_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.42_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.64_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.75_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w1_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__special_nfet_01v8__w0.36_l0.15.npz.
