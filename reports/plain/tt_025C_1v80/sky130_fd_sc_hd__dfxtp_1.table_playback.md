# Table playback of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check tables at 5cf0fea, ngspice 45, 8 cores, 2026-12-24 15:27 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f1cb1), with the playback session run afresh.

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
| gate capacitance | sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | last interval of every axis | 2.37 | 2.38 | 2.26 | 0.266 fF | 0.2676 fF | 0.001532 fF | 0.0133 fF | pass |
| drain capacitance | sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | linear | -1.57 | -0.13 | 0.43 | 0.8649 fF | 0.8568 fF | 0.008106 fF | 0.04325 fF | pass |
| source capacitance | sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | first interval of every axis | -2.37 | -2.36 | -0.67 | 0.3462 fF | 0.3399 fF | 0.006248 fF | 0.01731 fF | pass |
| bulk capacitance | sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | last interval of every axis | 2.37 | 2.38 | 0.66 | 0.2425 fF | 0.2339 fF | 0.008599 fF | 0.01212 fF | pass |

The worst value of each device and quantity:

| device | quantity | region | Vgs | Vds | Vbs | ngspice | table | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | current | linear | 1.57 | 0.13 | -0.43 | 39.99 uA | 39.8 uA | 0.1825 uA | 1.999 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | gate capacitance | first interval of every axis | -2.37 | -2.36 | -2.27 | 0.377 fF | 0.3782 fF | 0.001111 fF | 0.01885 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | drain capacitance | first interval of every axis | -2.37 | -2.36 | -2.27 | 0.1975 fF | 0.1984 fF | 0.0009149 fF | 0.009874 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | source capacitance | last interval of every axis | 2.37 | 2.38 | 0.66 | 0.4395 fF | 0.4377 fF | 0.0018 fF | 0.02198 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 | bulk capacitance | last interval of every axis | 2.37 | 2.38 | 0.66 | 0.3009 fF | 0.2971 fF | 0.003779 fF | 0.01505 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | current | linear | 1.57 | 0.13 | -0.43 | 64.33 uA | 64.03 uA | 0.302 uA | 3.216 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | gate capacitance | first interval of every axis | -2.37 | -2.36 | -2.27 | 0.5737 fF | 0.5755 fF | 0.001829 fF | 0.02869 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | drain capacitance | first interval of every axis | -2.37 | -2.36 | -2.27 | 0.3016 fF | 0.3032 fF | 0.001564 fF | 0.01508 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | source capacitance | last interval of every axis | 2.37 | 2.38 | 0.66 | 0.6686 fF | 0.6669 fF | 0.001699 fF | 0.03343 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 | bulk capacitance | last interval of every axis | 2.37 | 2.38 | 0.66 | 0.4548 fF | 0.4482 fF | 0.006526 fF | 0.02274 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | current | linear | 1.57 | 0.13 | -0.43 | 65.7 uA | 65.39 uA | 0.309 uA | 3.285 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | gate capacitance | first interval of every axis | -2.37 | -2.36 | -2.27 | 0.5827 fF | 0.5845 fF | 0.001859 fF | 0.02913 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | drain capacitance | first interval of every axis | -2.37 | -2.36 | -2.27 | 0.3063 fF | 0.3079 fF | 0.001591 fF | 0.01532 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | source capacitance | last interval of every axis | 2.37 | 2.38 | 0.66 | 0.679 fF | 0.6774 fF | 0.001681 fF | 0.03395 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 | bulk capacitance | last interval of every axis | 2.37 | 2.38 | 0.66 | 0.4618 fF | 0.4551 fF | 0.006627 fF | 0.02309 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | current | linear | -1.57 | -0.13 | 0.43 | -8.549 uA | -8.512 uA | 0.03714 uA | 0.5544 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | gate capacitance | last interval of every axis | 2.37 | 2.38 | 2.26 | 0.266 fF | 0.2676 fF | 0.001532 fF | 0.0133 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | drain capacitance | last interval of every axis | 2.37 | 2.38 | 2.26 | 0.1054 fF | 0.1064 fF | 0.0009166 fF | 0.005272 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | source capacitance | first interval of every axis | -2.37 | -2.36 | -0.67 | 0.3462 fF | 0.3399 fF | 0.006248 fF | 0.01731 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 | bulk capacitance | first interval of every axis | -2.37 | -2.36 | -0.67 | 0.2776 fF | 0.2728 fF | 0.004794 fF | 0.01388 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | current | linear | -1.57 | -0.13 | 0.43 | -13.29 uA | -13.23 uA | 0.05929 uA | 0.8521 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | gate capacitance | last interval of every axis | 2.37 | 2.38 | 2.26 | 0.4051 fF | 0.4074 fF | 0.002303 fF | 0.02026 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | drain capacitance | last interval of every axis | 2.37 | 2.38 | 2.26 | 0.1606 fF | 0.1619 fF | 0.001327 fF | 0.008028 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | source capacitance | first interval of every axis | -2.37 | -2.36 | -0.67 | 0.5387 fF | 0.5299 fF | 0.008768 fF | 0.02693 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 | bulk capacitance | first interval of every axis | -2.37 | -2.36 | -0.67 | 0.411 fF | 0.4033 fF | 0.007699 fF | 0.02055 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | current | linear | -1.57 | -0.13 | 0.43 | -15.75 uA | -15.67 uA | 0.0726 uA | 1.005 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | gate capacitance | last interval of every axis | 2.37 | 2.38 | 2.26 | 0.4774 fF | 0.48 fF | 0.002618 fF | 0.02387 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.6489 fF | 0.6436 fF | 0.005379 fF | 0.03245 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | source capacitance | first interval of every axis | -2.37 | -2.36 | -0.67 | 0.6363 fF | 0.6269 fF | 0.009324 fF | 0.03181 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 | bulk capacitance | first interval of every axis | -2.37 | -2.36 | -0.67 | 0.4822 fF | 0.4733 fF | 0.008922 fF | 0.02411 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | current | linear | -1.57 | -0.13 | 0.43 | -21.03 uA | -20.93 uA | 0.103 uA | 1.337 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | gate capacitance | last interval of every axis | 2.37 | 2.38 | 2.26 | 0.6433 fF | 0.6467 fF | 0.003359 fF | 0.03216 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.8649 fF | 0.8568 fF | 0.008106 fF | 0.04325 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | source capacitance | first interval of every axis | -2.37 | -2.36 | -0.67 | 0.8614 fF | 0.8512 fF | 0.01025 fF | 0.04307 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | bulk capacitance | first interval of every axis | -2.37 | -2.36 | -0.67 | 0.6473 fF | 0.6356 fF | 0.01164 fF | 0.03236 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | current | linear | 1.57 | 0.13 | -0.43 | 45.14 uA | 44.9 uA | 0.2352 uA | 2.257 uA | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | gate capacitance | first interval of every axis | -2.37 | -2.36 | -2.27 | 0.3214 fF | 0.3224 fF | 0.001022 fF | 0.01607 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | drain capacitance | first interval of every axis | -2.37 | -2.36 | -2.27 | 0.1694 fF | 0.1703 fF | 0.0009066 fF | 0.008471 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | source capacitance | last interval of every axis | 2.37 | 2.38 | 0.66 | 0.4633 fF | 0.4626 fF | 0.0007021 fF | 0.02316 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 | bulk capacitance | last interval of every axis | 2.37 | 2.38 | 0.66 | 0.2425 fF | 0.2339 fF | 0.008599 fF | 0.01212 fF | pass |

8 of 8 devices lie within the bounds at all 320 values. Table files: build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.42_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.64_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.65_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.42_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.64_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.75_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w1_l0.15.npz, build/devices/tt_025C_1v80/sky130_fd_pr__special_nfet_01v8__w0.36_l0.15.npz.
