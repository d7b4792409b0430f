# Feedback capacitor at the worst corner of passives

ENC squared grows with the effective feedback capacitance, so Cf was made smaller to recover ENC at fast_mim_worst, where worst-case MIM makes it largest. The specification's 16 fF is read as the effective capacitance at the best-case MIM (charge over output peak of a small photon, extracted core), which was 19.9 fF at fast with Cf 4.05 um square.

| Cf | fast_mim_worst | fast | Effective Cf at fast | Nonlinearity at fast | Enabled margin at fast |
|---|---|---|---|---|---|
| 4.05 um, 25 fF drawn | 253.8 e- | 247.9 e- | 19.9 fF | 0.62 % | 47.2 deg |
| 3.75 um, 21 fF drawn | 250.4 e- | 249.1 e- | 17.7 fF | | |
| 3.75 um, with the pair at 0.25 um and the small compensation device | 229.4 e- | 226.1 e- | 17.3 fF | 2.08 % | 45.6 deg |
| 3.9 um, with the same | 231.7 e- | 226.3 e- | 18.4 fF | 1.70 % | 46.3 deg |

ENC is from `csa_noise` and the other figures from the linearity and loop benches, all on the extracted core. ENC fell by 1.3 % for 3 fF less, far less than the square root of the capacitance, because the response is a CR-RC near its optimum shaping time and series and parallel noise were about equal. The smaller capacitor raised the swing of a 30 ke- photon at fast (244, 255 and 268 mV gave 1.1, 1.7 and 2.1 % of nonlinearity), and the loop's feedback factor, which lowered the phase margin. Cf stays at 4.05 um.
