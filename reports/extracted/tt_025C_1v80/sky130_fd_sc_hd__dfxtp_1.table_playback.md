# Table playback of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by onsetcontour check tables at 6f84205, ngspice 45, 8 cores, 2026-12-23 16:13 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 c9984d4d188e1f16), with the playback session read from the ngspice cache.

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
| current | sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0621 pd=0.705 as=0.0813 ps=0.83 | linear | 1.57 | 0.13 | -0.43 | 45.14 uA | 44.9 uA | 0.2352 uA | 2.257 uA | pass |
| gate capacitance | sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.27 ps=2.54 | linear | -1.57 | -0.13 | 0.43 | 1.317 fF | 1.314 fF | 0.003175 fF | 0.06586 fF | pass |
| drain capacitance | sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.27 ps=2.54 | linear | -1.57 | -0.13 | 0.43 | 0.9608 fF | 0.9527 fF | 0.008107 fF | 0.04804 fF | pass |
| source capacitance | sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27 | linear | -1.57 | -0.13 | 0.43 | 0.7148 fF | 0.7158 fF | 0.001014 fF | 0.03574 fF | pass |
| bulk capacitance | sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27 | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 1.072 fF | 1.073 fF | 0.001333 fF | 0.05359 fF | pass |

The worst value of each device and quantity:

| device | quantity | region | Vgs | Vds | Vbs | ngspice | table | error | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 | current | linear | 1.57 | 0.13 | -0.43 | 39.99 uA | 39.8 uA | 0.1825 uA | 1.999 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3684 fF | 0.3688 fF | 0.0004124 fF | 0.01842 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.4322 fF | 0.4305 fF | 0.001687 fF | 0.02161 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 | source capacitance | linear | 1.57 | 0.13 | -0.43 | 0.4094 fF | 0.4098 fF | 0.0003589 fF | 0.02047 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.4349 fF | 0.4352 fF | 0.0003233 fF | 0.02174 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0813 pd=0.83 as=0.1092 ps=1.36 | current | linear | 1.57 | 0.13 | -0.43 | 39.99 uA | 39.8 uA | 0.1825 uA | 1.999 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0813 pd=0.83 as=0.1092 ps=1.36 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3684 fF | 0.3688 fF | 0.0004124 fF | 0.01842 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0813 pd=0.83 as=0.1092 ps=1.36 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.4596 fF | 0.4579 fF | 0.00169 fF | 0.02298 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0813 pd=0.83 as=0.1092 ps=1.36 | source capacitance | linear | 1.57 | 0.13 | -0.43 | 0.4096 fF | 0.4099 fF | 0.0003597 fF | 0.02048 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0813 pd=0.83 as=0.1092 ps=1.36 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.4578 fF | 0.4581 fF | 0.0003233 fF | 0.02289 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 | current | linear | 1.57 | 0.13 | -0.43 | 39.99 uA | 39.8 uA | 0.1825 uA | 1.999 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3684 fF | 0.3688 fF | 0.0004124 fF | 0.01842 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.5025 fF | 0.5008 fF | 0.001693 fF | 0.02513 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 | source capacitance | reverse, drain below source | 0.93 | -0.77 | -0.36 | 0.2629 fF | 0.2632 fF | 0.0003067 fF | 0.01314 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.4289 fF | 0.4292 fF | 0.0003231 fF | 0.02144 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.066 ps=0.745 | current | linear | 1.57 | 0.13 | -0.43 | 39.99 uA | 39.8 uA | 0.1825 uA | 1.999 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.066 ps=0.745 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3684 fF | 0.3688 fF | 0.0004124 fF | 0.01842 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.066 ps=0.745 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.5026 fF | 0.5009 fF | 0.001693 fF | 0.02513 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.066 ps=0.745 | source capacitance | reverse, drain below source | 0.93 | -0.77 | -0.36 | 0.2753 fF | 0.2756 fF | 0.0003062 fF | 0.01377 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.066 ps=0.745 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.4387 fF | 0.439 fF | 0.0003232 fF | 0.02193 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12095 pd=1.085 as=0.0696 ps=0.765 | current | linear | 1.57 | 0.13 | -0.43 | 39.99 uA | 39.8 uA | 0.1825 uA | 1.999 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12095 pd=1.085 as=0.0696 ps=0.765 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3684 fF | 0.3688 fF | 0.0004124 fF | 0.01842 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12095 pd=1.085 as=0.0696 ps=0.765 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.5046 fF | 0.5029 fF | 0.001696 fF | 0.02523 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12095 pd=1.085 as=0.0696 ps=0.765 | source capacitance | reverse, drain below source | 0.93 | -0.77 | -0.36 | 0.2801 fF | 0.2804 fF | 0.0003061 fF | 0.01401 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12095 pd=1.085 as=0.0696 ps=0.765 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.4408 fF | 0.4411 fF | 0.0003232 fF | 0.02204 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0989 pd=0.995 as=0.12095 ps=1.085 | current | linear | 1.57 | 0.13 | -0.43 | 64.33 uA | 64.03 uA | 0.302 uA | 3.216 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0989 pd=0.995 as=0.12095 ps=1.085 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.5607 fF | 0.5614 fF | 0.0006756 fF | 0.02804 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0989 pd=0.995 as=0.12095 ps=1.085 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.6814 fF | 0.6786 fF | 0.002817 fF | 0.03407 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0989 pd=0.995 as=0.12095 ps=1.085 | source capacitance | reverse, drain below source | 0.93 | -0.77 | -0.36 | 0.441 fF | 0.4415 fF | 0.0004767 fF | 0.02205 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0989 pd=0.995 as=0.12095 ps=1.085 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.594 fF | 0.5945 fF | 0.0004802 fF | 0.0297 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.169 ps=1.82 | current | linear | 1.57 | 0.13 | -0.43 | 65.7 uA | 65.39 uA | 0.309 uA | 3.285 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.169 ps=1.82 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.5695 fF | 0.5701 fF | 0.000687 fF | 0.02847 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.169 ps=1.82 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.6775 fF | 0.6746 fF | 0.002859 fF | 0.03387 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.169 ps=1.82 | source capacitance | reverse, drain below source | 0.93 | -0.77 | -0.36 | 0.526 fF | 0.5265 fF | 0.0004823 fF | 0.0263 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.169 ps=1.82 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.6557 fF | 0.6562 fF | 0.0004877 fF | 0.03279 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.08775 ps=0.92 | current | linear | 1.57 | 0.13 | -0.43 | 65.7 uA | 65.39 uA | 0.309 uA | 3.285 uA | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.08775 ps=0.92 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.5695 fF | 0.5701 fF | 0.000687 fF | 0.02847 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.08775 ps=0.92 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.7828 fF | 0.7799 fF | 0.002871 fF | 0.03914 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.08775 ps=0.92 | source capacitance | reverse, drain below source | 0.93 | -0.77 | -0.36 | 0.4018 fF | 0.4023 fF | 0.0004858 fF | 0.02009 fF | pass |
| sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.08775 ps=0.92 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.6464 fF | 0.6469 fF | 0.0004875 fF | 0.03232 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1095 ps=1.075 | current | linear | -1.57 | -0.13 | 0.43 | -8.549 uA | -8.512 uA | 0.03714 uA | 0.5544 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1095 ps=1.075 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.2542 fF | 0.2548 fF | 0.0006038 fF | 0.01271 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1095 ps=1.075 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.4085 fF | 0.4058 fF | 0.002711 fF | 0.02042 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1095 ps=1.075 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.3677 fF | 0.3681 fF | 0.0004031 fF | 0.01839 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1095 ps=1.075 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.4625 fF | 0.463 fF | 0.0005002 fF | 0.02312 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.05775 pd=0.695 as=0.1092 ps=1.36 | current | linear | -1.57 | -0.13 | 0.43 | -8.549 uA | -8.512 uA | 0.03714 uA | 0.5544 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.05775 pd=0.695 as=0.1092 ps=1.36 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.2542 fF | 0.2548 fF | 0.0006038 fF | 0.01271 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.05775 pd=0.695 as=0.1092 ps=1.36 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.4095 fF | 0.4068 fF | 0.002711 fF | 0.02047 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.05775 pd=0.695 as=0.1092 ps=1.36 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.3884 fF | 0.3888 fF | 0.0004057 fF | 0.01942 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.05775 pd=0.695 as=0.1092 ps=1.36 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.4829 fF | 0.4834 fF | 0.0005003 fF | 0.02415 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.06825 pd=0.745 as=0.05775 ps=0.695 | current | linear | -1.57 | -0.13 | 0.43 | -8.549 uA | -8.512 uA | 0.03714 uA | 0.5544 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.06825 pd=0.745 as=0.05775 ps=0.695 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.2542 fF | 0.2548 fF | 0.0006038 fF | 0.01271 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.06825 pd=0.745 as=0.05775 ps=0.695 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.4187 fF | 0.4159 fF | 0.002711 fF | 0.02093 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.06825 pd=0.745 as=0.05775 ps=0.695 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.3113 fF | 0.3117 fF | 0.0003961 fF | 0.01557 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.06825 pd=0.745 as=0.05775 ps=0.695 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.4189 fF | 0.4194 fF | 0.0005 fF | 0.02094 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.07665 pd=0.785 as=0.06825 ps=0.745 | current | linear | -1.57 | -0.13 | 0.43 | -8.549 uA | -8.512 uA | 0.03714 uA | 0.5544 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.07665 pd=0.785 as=0.06825 ps=0.745 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.2542 fF | 0.2548 fF | 0.0006038 fF | 0.01271 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.07665 pd=0.785 as=0.06825 ps=0.745 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.4262 fF | 0.4235 fF | 0.002711 fF | 0.02131 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.07665 pd=0.785 as=0.06825 ps=0.745 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.3208 fF | 0.3212 fF | 0.0003973 fF | 0.01604 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.07665 pd=0.785 as=0.06825 ps=0.745 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.4338 fF | 0.4343 fF | 0.0005001 fF | 0.02169 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 pd=0.84 as=0.0567 ps=0.69 | current | linear | -1.57 | -0.13 | 0.43 | -8.549 uA | -8.512 uA | 0.03714 uA | 0.5544 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 pd=0.84 as=0.0567 ps=0.69 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.2542 fF | 0.2548 fF | 0.0006038 fF | 0.01271 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 pd=0.84 as=0.0567 ps=0.69 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.4365 fF | 0.4338 fF | 0.00271 fF | 0.02182 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 pd=0.84 as=0.0567 ps=0.69 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.3104 fF | 0.3108 fF | 0.0003961 fF | 0.01552 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 pd=0.84 as=0.0567 ps=0.69 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.4329 fF | 0.4334 fF | 0.0005001 fF | 0.02164 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.0882 ps=0.84 | current | linear | -1.57 | -0.13 | 0.43 | -8.549 uA | -8.512 uA | 0.03714 uA | 0.5544 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.0882 ps=0.84 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.2542 fF | 0.2548 fF | 0.0006038 fF | 0.01271 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.0882 ps=0.84 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.4878 fF | 0.4851 fF | 0.002708 fF | 0.02439 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.0882 ps=0.84 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.339 fF | 0.3394 fF | 0.0004001 fF | 0.01695 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.0882 ps=0.84 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.5029 fF | 0.5034 fF | 0.0005003 fF | 0.02515 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.17887 pd=1.26 as=0.07665 ps=0.785 | current | linear | -1.57 | -0.13 | 0.43 | -8.549 uA | -8.512 uA | 0.03714 uA | 0.5544 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.17887 pd=1.26 as=0.07665 ps=0.785 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.2542 fF | 0.2548 fF | 0.0006038 fF | 0.01271 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.17887 pd=1.26 as=0.07665 ps=0.785 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.5168 fF | 0.5141 fF | 0.002709 fF | 0.02584 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.17887 pd=1.26 as=0.07665 ps=0.785 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.3286 fF | 0.329 fF | 0.000399 fF | 0.01643 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.17887 pd=1.26 as=0.07665 ps=0.785 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.5163 fF | 0.5168 fF | 0.0005003 fF | 0.02581 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.0864 pd=0.91 as=0.1664 ps=1.8 | current | linear | -1.57 | -0.13 | 0.43 | -13.29 uA | -13.23 uA | 0.05929 uA | 0.8521 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.0864 pd=0.91 as=0.1664 ps=1.8 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.3872 fF | 0.3881 fF | 0.0009133 fF | 0.01936 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.0864 pd=0.91 as=0.1664 ps=1.8 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.6213 fF | 0.617 fF | 0.004292 fF | 0.03107 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.0864 pd=0.91 as=0.1664 ps=1.8 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.5716 fF | 0.5722 fF | 0.0006439 fF | 0.02858 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.0864 pd=0.91 as=0.1664 ps=1.8 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.7065 fF | 0.7073 fF | 0.0007592 fF | 0.03533 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 pd=1.8 as=0.0864 ps=0.91 | current | linear | -1.57 | -0.13 | 0.43 | -13.29 uA | -13.23 uA | 0.05929 uA | 0.8521 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 pd=1.8 as=0.0864 ps=0.91 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.3872 fF | 0.3881 fF | 0.0009133 fF | 0.01936 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 pd=1.8 as=0.0864 ps=0.91 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.7308 fF | 0.7265 fF | 0.004292 fF | 0.03654 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 pd=1.8 as=0.0864 ps=0.91 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.461 fF | 0.4616 fF | 0.0006331 fF | 0.02305 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 pd=1.8 as=0.0864 ps=0.91 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.6967 fF | 0.6975 fF | 0.0007589 fF | 0.03484 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.1095 pd=1.075 as=0.17887 ps=1.26 | current | linear | -1.57 | -0.13 | 0.43 | -15.75 uA | -15.67 uA | 0.0726 uA | 1.005 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.1095 pd=1.075 as=0.17887 ps=1.26 | gate capacitance | last interval of every axis | 1.87 | 1.88 | 1.86 | 0.456 fF | 0.4571 fF | 0.001052 fF | 0.0228 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.1095 pd=1.075 as=0.17887 ps=1.26 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.734 fF | 0.7286 fF | 0.00538 fF | 0.0367 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.1095 pd=1.075 as=0.17887 ps=1.26 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.5989 fF | 0.5996 fF | 0.000759 fF | 0.02994 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.1095 pd=1.075 as=0.17887 ps=1.26 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 0.7682 fF | 0.7691 fF | 0.0009262 fF | 0.03841 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.27 ps=2.54 | current | linear | -1.57 | -0.13 | 0.43 | -21.03 uA | -20.93 uA | 0.103 uA | 1.337 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.27 ps=2.54 | gate capacitance | linear | -1.57 | -0.13 | 0.43 | 1.317 fF | 1.314 fF | 0.003175 fF | 0.06586 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.27 ps=2.54 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 0.9608 fF | 0.9527 fF | 0.008107 fF | 0.04804 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.27 ps=2.54 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.886 fF | 0.887 fF | 0.001028 fF | 0.0443 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.27 ps=2.54 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 1.093 fF | 1.094 fF | 0.001333 fF | 0.05463 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27 | current | linear | -1.57 | -0.13 | 0.43 | -21.03 uA | -20.93 uA | 0.103 uA | 1.337 uA | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27 | gate capacitance | linear | -1.57 | -0.13 | 0.43 | 1.317 fF | 1.314 fF | 0.003175 fF | 0.06586 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27 | drain capacitance | linear | -1.57 | -0.13 | 0.43 | 1.123 fF | 1.115 fF | 0.008111 fF | 0.05615 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27 | source capacitance | linear | -1.57 | -0.13 | 0.43 | 0.7148 fF | 0.7158 fF | 0.001014 fF | 0.03574 fF | pass |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27 | bulk capacitance | held off, gate a supply low | 1.57 | -0.86 | 1.43 | 1.072 fF | 1.073 fF | 0.001333 fF | 0.05359 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0621 pd=0.705 as=0.0813 ps=0.83 | current | linear | 1.57 | 0.13 | -0.43 | 45.14 uA | 44.9 uA | 0.2352 uA | 2.257 uA | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0621 pd=0.705 as=0.0813 ps=0.83 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3142 fF | 0.3146 fF | 0.0003663 fF | 0.01571 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0621 pd=0.705 as=0.0813 ps=0.83 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.4202 fF | 0.4188 fF | 0.001429 fF | 0.02101 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0621 pd=0.705 as=0.0813 ps=0.83 | source capacitance | linear | 1.57 | 0.13 | -0.43 | 0.3731 fF | 0.3734 fF | 0.0003039 fF | 0.01866 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0621 pd=0.705 as=0.0813 ps=0.83 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.3612 fF | 0.3614 fF | 0.0002594 fF | 0.01806 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.066 pd=0.745 as=0.0684 ps=0.74 | current | linear | 1.57 | 0.13 | -0.43 | 45.14 uA | 44.9 uA | 0.2352 uA | 2.257 uA | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.066 pd=0.745 as=0.0684 ps=0.74 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3142 fF | 0.3146 fF | 0.0003663 fF | 0.01571 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.066 pd=0.745 as=0.0684 ps=0.74 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.4257 fF | 0.4243 fF | 0.001429 fF | 0.02129 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.066 pd=0.745 as=0.0684 ps=0.74 | source capacitance | linear | 1.57 | 0.13 | -0.43 | 0.3558 fF | 0.3561 fF | 0.0003036 fF | 0.01779 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.066 pd=0.745 as=0.0684 ps=0.74 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.3514 fF | 0.3517 fF | 0.0002594 fF | 0.01757 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0684 pd=0.74 as=0.0989 ps=0.995 | current | linear | 1.57 | 0.13 | -0.43 | 45.14 uA | 44.9 uA | 0.2352 uA | 2.257 uA | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0684 pd=0.74 as=0.0989 ps=0.995 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3142 fF | 0.3146 fF | 0.0003663 fF | 0.01571 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0684 pd=0.74 as=0.0989 ps=0.995 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.428 fF | 0.4266 fF | 0.001429 fF | 0.0214 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0684 pd=0.74 as=0.0989 ps=0.995 | source capacitance | linear | 1.57 | 0.13 | -0.43 | 0.3984 fF | 0.3987 fF | 0.0003044 fF | 0.01992 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0684 pd=0.74 as=0.0989 ps=0.995 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.3876 fF | 0.3879 fF | 0.0002595 fF | 0.01938 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0696 pd=0.765 as=0.0621 ps=0.705 | current | linear | 1.57 | 0.13 | -0.43 | 45.14 uA | 44.9 uA | 0.2352 uA | 2.257 uA | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0696 pd=0.765 as=0.0621 ps=0.705 | gate capacitance | first interval of every axis | -1.87 | -1.86 | -1.87 | 0.3142 fF | 0.3146 fF | 0.0003663 fF | 0.01571 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0696 pd=0.765 as=0.0621 ps=0.705 | drain capacitance | linear | 1.57 | 0.13 | -0.43 | 0.4302 fF | 0.4288 fF | 0.001429 fF | 0.02151 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0696 pd=0.765 as=0.0621 ps=0.705 | source capacitance | linear | 1.57 | 0.13 | -0.43 | 0.3476 fF | 0.3479 fF | 0.0003034 fF | 0.01738 fF | pass |
| sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0696 pd=0.765 as=0.0621 ps=0.705 | bulk capacitance | held off, gate a supply low | -1.57 | 0.86 | -1.43 | 0.3482 fF | 0.3485 fF | 0.0002593 fF | 0.01741 fF | pass |

24 of 24 devices lie within the bounds at all 960 values. Table files: build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.42_l0.15__ad0.0567_pd0.69_as0.1092_ps1.36.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.42_l0.15__ad0.0813_pd0.83_as0.1092_ps1.36.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.42_l0.15__ad0.1092_pd1.36_as0.0567_ps0.69.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.42_l0.15__ad0.1092_pd1.36_as0.066_ps0.745.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.42_l0.15__ad0.12095_pd1.085_as0.0696_ps0.765.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.64_l0.15__ad0.0989_pd0.995_as0.12095_ps1.085.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.65_l0.15__ad0.08775_pd0.92_as0.169_ps1.82.npz, build/devices/tt_025C_1v80/sky130_fd_pr__nfet_01v8__w0.65_l0.15__ad0.169_pd1.82_as0.08775_ps0.92.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.42_l0.15__ad0.0567_pd0.69_as0.1095_ps1.075.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.42_l0.15__ad0.05775_pd0.695_as0.1092_ps1.36.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.42_l0.15__ad0.06825_pd0.745_as0.05775_ps0.695.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.42_l0.15__ad0.07665_pd0.785_as0.06825_ps0.745.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.42_l0.15__ad0.0882_pd0.84_as0.0567_ps0.69.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.42_l0.15__ad0.1113_pd1.37_as0.0882_ps0.84.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.42_l0.15__ad0.17887_pd1.26_as0.07665_ps0.785.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.64_l0.15__ad0.0864_pd0.91_as0.1664_ps1.8.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.64_l0.15__ad0.1664_pd1.8_as0.0864_ps0.91.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w0.75_l0.15__ad0.1095_pd1.075_as0.17887_ps1.26.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w1_l0.15__ad0.135_pd1.27_as0.27_ps2.54.npz, build/devices/tt_025C_1v80/sky130_fd_pr__pfet_01v8_hvt__w1_l0.15__ad0.26_pd2.52_as0.135_ps1.27.npz, build/devices/tt_025C_1v80/sky130_fd_pr__special_nfet_01v8__w0.36_l0.15__ad0.0621_pd0.705_as0.0813_ps0.83.npz, build/devices/tt_025C_1v80/sky130_fd_pr__special_nfet_01v8__w0.36_l0.15__ad0.066_pd0.745_as0.0684_ps0.74.npz, build/devices/tt_025C_1v80/sky130_fd_pr__special_nfet_01v8__w0.36_l0.15__ad0.0684_pd0.74_as0.0989_ps0.995.npz, build/devices/tt_025C_1v80/sky130_fd_pr__special_nfet_01v8__w0.36_l0.15__ad0.0696_pd0.765_as0.0621_ps0.705.npz.
