# Saturation margins at 1.08 V

The headroom bench (csa_headroom) prints vds - vdss from each device's own PSP operating point. With the first-cut sizes, several signal-path devices are under 50 mV at one corner or more (volts):

| Device | Typical | Slow | Slow_cold | Fast |
|---|---|---|---|---|
| xtail | 0.136 | -0.004 | -0.026 | 0.319 |
| xtop1, xtop2 | -0.046 | -0.063 | -0.137 | 0.031 |
| xsink1, xsink2 | 0.032 | -0.028 | 0.012 | -0.020 |
| xcasn2 | 0.126 | -0.059 | -0.110 | 0.369 |
| xkrum_out | 0.132 | -0.041 | 0.014 | 0.241 |
| xkrum_fbk | 0.001 | -0.016 | 0.058 | -0.080 |
| xcasp1 | 0.161 | -0.003 | 0.073 | 0.234 |
| xrsink | 0.256 | 0.100 | 0.026 | 0.509 |
| xcasn1 at the 30 ke- floor | 0.005 | 0.005 | 0.044 | -0.061 |
| xtop1 at the 30 ke- floor | -0.027 | -0.047 | -0.117 | 0.057 |

Lowering vref to 0.45 V brings the tail to 0.071 V at slow_cold, but xkrum_fbk falls to -0.039 V there and to -0.156 V at the fast corner, where the output baseline moves 60 mV below vfbk. The tail and xkrum_fbk share the span between vref and vfbk, and no single vref serves both ends of the process and temperature range. The top mirror and its cascodes share the 0.37 V between out and vdda at 1.08 V with the cascode gate that the bias block sets (vcp near 0.39 V at slow_cold). A fix needs vref that tracks the Krummenacher pair, or cascode gates that follow the corner, both outside the preamplifier. Widening the top mirror and the folding sinks to lower their saturation voltage raises their noise in proportion to gm.
