# Audit summary

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C) on 2026-12-20, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

The kit median error of each cell at each corner is given below (limit 40.0%).

| cell | typ_1p20V_25C | typ_1p50V_25C | slow_1p08V_125C | slow_1p35V_125C | fast_1p32V_m40C | fast_1p65V_m40C |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 6.9% | 3.9% | 1.2% | 1.2% | 4.2% | 1.6% |
| sg13g2_dfrbpq_2 | 6.7% | 3.5% | 1.1% | 1.1% | 3.8% | 1.1% |
| sg13g2_sdfbbp_1 | 6.2% | 3.6% | 1.1% | 1.1% | 3.8% | 1.6% |
| sg13g2_dlhq_1 | 5.9% | 3.3% | 1.1% | 1.0% | 3.5% | 1.4% |
| sg13g2_dllrq_1 | 5.5% | 3.0% | 1.0% | 1.0% | 3.1% | 1.2% |
| sg13g2_slgcp_1 | 6.4% | 3.4% | 1.1% | 1.1% | 3.6% | 1.4% |
| all cells | 6.4% | 3.6% | 1.1% | 1.1% | 3.8% | 1.5% |

The findings on the kit are counted below per cell over all six corners.

| cell | miss | overlap | unreachable | mixed operators | value | mislabel | cell figure | corner scaling |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 0 | 0 | 0 | 18 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbpq_2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_sdfbbp_1 | 360 | 0 | 6 | 0 | 0 | 26 | 6 | 1 |
| sg13g2_dlhq_1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dllrq_1 | 0 | 0 | 0 | 0 | 0 | 12 | 0 | 0 |
| sg13g2_slgcp_1 | 24 | 0 | 0 | 0 | 0 | 5 | 5 | 0 |

Parking at slow_1p08V_125C is given below (pW, all sources).

| cell | parking, keeps contents | best, may lose contents | worst |
|---|---|---|---|
| sg13g2_dfrbp_1 | CLK=1 D=0 RESET_B=1 (2567.1) | CLK=1 D=0 RESET_B=0 Q=0 Q_N=1 (2146.6) | CLK=0 D=0 RESET_B=1 Q=1 Q_N=0 (3143.8) |
| sg13g2_dfrbpq_2 | CLK=1 D=0 RESET_B=1 (2529.9) | CLK=1 D=0 RESET_B=0 Q=0 (2465.6) | CLK=0 D=1 RESET_B=1 Q=0 (3318.9) |
| sg13g2_sdfbbp_1 | CLK=0 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=1 (3430.6) | CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 SET_B=0 Q=1 Q_N=0 (2465.5) | CLK=1 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 Q=0 Q_N=1 (4613.3) |
| sg13g2_dlhq_1 | D=0 GATE=0 (1503.1) | D=0 GATE=0 Q=1 (1374.7) | D=1 GATE=0 Q=0 (2106.9) |
| sg13g2_dllrq_1 | D=0 GATE_N=1 RESET_B=1 (1680.6) | D=0 GATE_N=1 RESET_B=0 Q=0 (1540.5) | D=1 GATE_N=1 RESET_B=1 Q=0 (2110.3) |
| sg13g2_slgcp_1 | CLK=1 GATE=0 SCE=0 (2050.1) | CLK=0 GATE=1 SCE=1 GCLK=0 (1655.0) | CLK=1 GATE=0 SCE=1 GCLK=0 (2516.8) |

The mislabel and cell-figure findings at slow_1p08V_125C are listed below.

- sg13g2_sdfbbp_1, unreachable: when '!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&Q&!Q_N' matches no reachable state
- sg13g2_sdfbbp_1, mislabel: when '!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&Q&!Q_N' ships 2849.2 pW, 2818.1 pW at the cell's median ratio 1.011, which fits state CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 SET_B=1 Q=0 Q_N=1 at 2812.2 pW (+0.21%), matched by no when string; its own states: none
- sg13g2_sdfbbp_1, mislabel: when 'CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N' ships 3499.1 pW, 3460.9 pW at the cell's median ratio 1.011, which fits state CLK=0 D=0 RESET_B=0 SCD=1 SCE=1 SET_B=0 Q=1 Q_N=0 at 3462.0 pW (-0.03%), matched by no when string; its own states: CLK=1 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 Q=1 Q_N=0 at 3551.4 pW
- sg13g2_sdfbbp_1, mislabel: when '!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N' ships 3441.7 pW, 3404.2 pW at the cell's median ratio 1.011, which fits state CLK=0 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=1 Q=1 Q_N=0 at 3403.0 pW (+0.04%), matched by no when string; its own states: CLK=0 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=1 Q=0 Q_N=1 at 3458.3 pW
- sg13g2_sdfbbp_1, mislabel: when 'CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N' ships 4286.4 pW, 4239.7 pW at the cell's median ratio 1.011, which fits state CLK=1 D=1 RESET_B=1 SCD=0 SCE=0 SET_B=1 Q=0 Q_N=1 at 4242.5 pW (-0.07%), claimed by 'CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N'; its own states: CLK=1 D=1 RESET_B=1 SCD=0 SCE=0 SET_B=1 Q=1 Q_N=0 at 3821.9 pW
- sg13g2_sdfbbp_1, mislabel: when 'CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N' ships 3731.1 pW, 3690.4 pW at the cell's median ratio 1.011, which fits state CLK=1 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=1 Q=1 Q_N=0 at 3690.1 pW (+0.01%), matched by no when string; its own states: CLK=1 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=1 Q=0 Q_N=1 at 4110.7 pW
- sg13g2_sdfbbp_1, cell figure: cell_leakage_power 3658.3 pW is +4.9% from 3487.7 pW, the equal-weight mean of the shipped values over 80 states, 60 missed state(s) filled with their measured value times the median ratio 1.011; the measured mean is 3451.2 pW
- sg13g2_dllrq_1, mislabel: when 'RESET_B*GATE_N*!D*Q' ships 1651.5 pW, 1635.8 pW at the cell's median ratio 1.010, which fits state D=0 GATE_N=1 RESET_B=1 Q=0 at 1634.3 pW (+0.09%), claimed by 'RESET_B*GATE_N*!D*!Q'; its own states: D=0 GATE_N=1 RESET_B=1 Q=1 at 1726.9 pW
- sg13g2_dllrq_1, mislabel: when 'RESET_B*GATE_N*D*Q' ships 2128.2 pW, 2108.0 pW at the cell's median ratio 1.010, which fits state D=1 GATE_N=1 RESET_B=1 Q=0 at 2110.3 pW (-0.11%), claimed by 'RESET_B*GATE_N*D*!Q'; its own states: D=1 GATE_N=1 RESET_B=1 Q=1 at 1919.3 pW
- sg13g2_slgcp_1, mislabel: when '!GATE&SCE&!GCLK' ships 2370.7 pW, 2344.9 pW at the cell's median ratio 1.011, which fits state CLK=1 GATE=0 SCE=1 GCLK=1 at 2346.5 pW (-0.07%), matched by no when string; its own states: CLK=0 GATE=0 SCE=1 GCLK=0 at 1937.7 pW, CLK=1 GATE=0 SCE=1 GCLK=0 at 2516.8 pW
- sg13g2_slgcp_1, cell figure: cell_leakage_power 2008.5 pW is -6.0% from 2136.3 pW, the equal-weight mean of the shipped values over 12 states, 4 missed state(s) filled with their measured value times the median ratio 1.011; the measured mean is 2084.0 pW
