# Audit summary

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C) on 2026-12-22, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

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

## Temperature fit

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C) on 2026-12-22, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

The worst error of the fit at the unseen temperatures is given below per corner (limit 5% or 1 pW), with the range of β over every state.

| corner | worst unseen error | β at 125 °C (per K) | slope 25 to 125 °C (per K) |
|---|---|---|---|
| typ_1p20V_25C | +0.24% (sg13g2_slgcp_1 CLK=1 GATE=0 SCE=1 GCLK=0, -30 °C) | 0.0354 to 0.0365 | 0.0347 to 0.0375 |
| typ_1p50V_25C | -0.13% (sg13g2_slgcp_1 CLK=1 GATE=0 SCE=0 GCLK=1, 115 °C) | 0.0334 to 0.0347 | 0.0283 to 0.0318 |
| slow_1p08V_125C | +0.18% (sg13g2_dlhq_1 D=0 GATE=0 Q=1, 40 °C) | 0.0446 to 0.0494 | 0.0369 to 0.0429 |
| slow_1p35V_125C | +0.23% (sg13g2_sdfbbp_1 CLK=0 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=0 Q=1 Q_N=0, 115 °C) | 0.0423 to 0.0474 | 0.0294 to 0.0349 |
| fast_1p32V_m40C | -0.99% (sg13g2_sdfbbp_1 CLK=0 D=1 RESET_B=0 SCD=0 SCE=1 SET_B=1 Q=0 Q_N=1, -30 °C) | 0.0281 to 0.0304 | 0.0310 to 0.0326 |
| fast_1p65V_m40C | +0.15% (sg13g2_sdfbbp_1 CLK=1 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 Q=0 Q_N=1, -30 °C) | 0.0280 to 0.0289 | 0.0255 to 0.0285 |

The fit's extension beyond -40 to 125 °C is held against the direct runs at -55, 140 and 150 °C below. Each entry is the worst error over every state of the corner, fit against direct run, with the state. These points are extrapolated and not gated, because the gate covers -40 to 125 °C only; a state without a direct number fails the table.

| corner | -55 °C (extrapolated) | 140 °C (extrapolated) | 150 °C (extrapolated) |
|---|---|---|---|
| typ_1p20V_25C | -2.33% (sg13g2_slgcp_1 CLK=1 GATE=0 SCE=1 GCLK=0) | +1.62% (sg13g2_dlhq_1 D=0 GATE=0 Q=1) | +3.60% (sg13g2_dlhq_1 D=0 GATE=0 Q=1) |
| typ_1p50V_25C | -0.37% (sg13g2_sdfbbp_1 CLK=1 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 Q=0 Q_N=1) | +0.87% (sg13g2_dlhq_1 D=0 GATE=0 Q=1) | +1.99% (sg13g2_dlhq_1 D=0 GATE=0 Q=1) |
| slow_1p08V_125C | +0.42% (sg13g2_sdfbbp_1 CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 SET_B=1 Q=0 Q_N=1) | +1.05% (sg13g2_dlhq_1 D=0 GATE=0 Q=1) | +2.42% (sg13g2_dlhq_1 D=0 GATE=0 Q=1) |
| slow_1p35V_125C | +0.60% (sg13g2_slgcp_1 CLK=0 GATE=1 SCE=1 GCLK=0) | -1.58% (sg13g2_sdfbbp_1 CLK=0 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=0 Q=1 Q_N=0) | -2.95% (sg13g2_sdfbbp_1 CLK=0 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=0 Q=1 Q_N=0) |
| fast_1p32V_m40C | -4.28% (sg13g2_sdfbbp_1 CLK=1 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 Q=0 Q_N=1) | -1.90% (sg13g2_sdfbbp_1 CLK=1 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=0 Q=1 Q_N=0) | +3.43% (sg13g2_dlhq_1 D=0 GATE=0 Q=1) |
| fast_1p65V_m40C | -1.42% (sg13g2_sdfbbp_1 CLK=1 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 Q=0 Q_N=1) | +1.04% (sg13g2_slgcp_1 CLK=1 GATE=0 SCE=0 GCLK=1) | +2.34% (sg13g2_slgcp_1 CLK=1 GATE=0 SCE=0 GCLK=1) |

Over all 792 fitted states, β at 125 °C lies between 0.0280 and 0.0494 per kelvin, and 0 of them lie within the reference's 0.05 to 0.07; the single-exponential slope from 25 to 125 °C lies between 0.0255 and 0.0429 per kelvin.

The level offset and apparent temperature of each shipped corner are given below.

| corner | groups | level offset | interquartile range | apparent temperature | offset worth | β at corner | finding |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 66 | +6.85% | +6.41% to +7.43% | 27.2 °C (27.0 °C to 27.3 °C) | +2.19 K | 0.0302 | flagged |
| typ_1p50V_25C | 66 | +3.71% | +3.39% to +4.07% | 26.8 °C (26.7 °C to 27.0 °C) | +1.86 K | 0.0196 | flagged |
| slow_1p08V_125C | 66 | +1.11% | +1.05% to +1.21% | above the fit's range; 62 of 66 groups beyond the fit's range | +0.24 K | 0.0469 | not flagged |
| slow_1p35V_125C | 66 | +1.09% | +1.04% to +1.21% | above the fit's range; 62 of 66 groups beyond the fit's range | +0.24 K | 0.0447 | not flagged |
| fast_1p32V_m40C | 66 | +3.98% | +3.57% to +4.39% | -37.5 °C (-37.7 °C to -37.3 °C); 1 of 66 groups beyond the fit's range | +2.51 K | 0.0156 | flagged |
| fast_1p65V_m40C | 66 | +1.50% | +1.23% to +1.68% | -38.7 °C (-38.9 °C to -38.6 °C); 2 of 66 groups beyond the fit's range | +1.29 K | 0.0116 | not flagged |

## Thermal operating points

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C) on 2026-12-22, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

The committed blocks are solved below; a runaway block has no operating point.

| block | weighting | corner | Ta | θ | Pdyn | T | Pleak(T) | θ·Pleak | T - Ta | margin θ·dPleak/dT | θc | Pleak(T)/Pleak(Ta) | Pleak(T)/Pleak(-40 °C) | flags |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| die_registers_ff | pin probabilities | fast_1p65V_m40C | 70 °C | 15 K/W | 2 W | 101.652 °C | 110.1 mW | 1.652 K | 31.65 K | 0.04738 | 36.41 K/W | 2.479 | 22 | tangent 209.22 C extrapolated (outside -40 to 125 C) |
| regfile_1k | equal | slow_1p08V_125C | 85 °C | 30 K/W | 2 mW | 85.060 °C | 422.5 nW | 1.267e-05 K | 0.06001 K | 5.786e-07 | 6.087e+04 K/W | 1.003 | 17.9 | tangent 389.43 C extrapolated (outside -40 to 125 C) |
| regfile_1k | worst | slow_1p08V_125C | 85 °C | 30 K/W | 2 mW | 85.060 °C | 522 nW | 1.566e-05 K | 0.06002 K | 7.208e-07 | 6.013e+04 K/W | 1.003 | 23.34 | tangent 392.08 C extrapolated (outside -40 to 125 C) |
| regfile_1k | best | slow_1p08V_125C | 85 °C | 30 K/W | 2 mW | 85.060 °C | 347.4 nW | 1.042e-05 K | 0.06001 K | 4.679e-07 | 6.22e+04 K/W | 1.003 | 14.36 | tangent 391.06 C extrapolated (outside -40 to 125 C) |
| regfile_1k | park | slow_1p08V_125C | 85 °C | 30 K/W | 2 mW | 85.060 °C | 423 nW | 1.269e-05 K | 0.06001 K | 5.752e-07 | 6.138e+04 K/W | 1.003 | 17.37 | tangent 392.31 C extrapolated (outside -40 to 125 C) |

Where the operating point or the tangent on the fit lies above 125 °C, the states that the block weights are measured directly at its corner, every 10 K from 130 °C to at least 50 K past the tangent at θc on the fit, and past the operating point where that lies above 125 °C, in one ngspice session per cell. Above 125 °C Pleak is then the weighted sum of those runs, with ln Pleak linear in T between the measured temperatures and the fit's value at 125 °C as the first point. At and below 125 °C the fit is kept. θc, the operating point and the tangents are solved again with the same runaway test, and the fit's extension is held against Pleak on the direct runs at the fit's two tangents, as (fit - direct) / direct. The list is not stretched to the tangent at the block's own θ. Where that tangent lies past the last direct run it has no direct figure, and only the fit's value is given, marked as extrapolated beyond the direct runs.

The figures on the fit and on the direct runs are given below.

| block | weighting | direct runs | θc on fit | θc on direct runs | difference | tangent at θc, fit / direct | Pleak there, fit against direct | tangent at θ, fit / direct | Pleak there, fit against direct | operating point, direct |
|---|---|---|---|---|---|---|---|---|---|---|
| die_registers_ff | pin probabilities | 130 to 230 °C, 11 points (sg13g2_dfrbp_1 cached) | 36.41 K/W | 37.27 K/W | +0.8594 K/W (+2.36%) | 178.01 °C / 182.90 °C | 966.5 mW against 905.5 mW (+6.73%) | 209.22 °C / 219.33 °C | 2.346 W against 2.03 W (+15.57%) | 101.652 °C, margin 0.04738 |
| regfile_1k | equal | 130 to 290 °C, 17 points (sg13g2_dfrbp_1 cached, sg13g2_slgcp_1 cached) | 6.087e+04 K/W | 6.438e+04 K/W | +3516 K/W (+5.78%) | 227.96 °C / 239.28 °C | 348.7 µW against 253.8 µW (+37.39%) | 389.43 °C / none, past the last direct run at 290 °C (fit figure only, extrapolated) | not measured (past the last direct run at 290 °C) | 85.060 °C, margin 5.786e-07 |
| regfile_1k | worst | 130 to 290 °C, 17 points (sg13g2_dfrbp_1 cached, sg13g2_slgcp_1 cached) | 6.013e+04 K/W | 6.37e+04 K/W | +3573 K/W (+5.94%) | 226.98 °C / 238.37 °C | 361.2 µW against 262.2 µW (+37.77%) | 392.08 °C / none, past the last direct run at 290 °C (fit figure only, extrapolated) | not measured (past the last direct run at 290 °C) | 85.060 °C, margin 7.208e-07 |
| regfile_1k | best | 130 to 290 °C, 17 points (sg13g2_dfrbp_1 cached, sg13g2_slgcp_1 cached) | 6.22e+04 K/W | 6.574e+04 K/W | +3536 K/W (+5.69%) | 230.43 °C / 242.30 °C | 338.2 µW against 246 µW (+37.48%) | 391.06 °C / none, past the last direct run at 290 °C (fit figure only, extrapolated) | not measured (past the last direct run at 290 °C) | 85.060 °C, margin 4.679e-07 |
| regfile_1k | park | 130 to 290 °C, 17 points (sg13g2_dfrbp_1 cached, sg13g2_slgcp_1 cached) | 6.138e+04 K/W | 6.498e+04 K/W | +3600 K/W (+5.87%) | 229.17 °C / 241.21 °C | 348.8 µW against 252.8 µW (+38.01%) | 392.31 °C / none, past the last direct run at 290 °C (fit figure only, extrapolated) | not measured (past the last direct run at 290 °C) | 85.060 °C, margin 5.752e-07 |

Tangents at θ extrapolated beyond the direct runs:

- regfile_1k, equal weighting: the tangent at θ = 30 K/W lies at 389.43 °C on the fit, beyond the direct runs, which end at 290 °C. That figure is the fit's extension only and was not measured directly. The direct runs still show the block stable at θ, which lies below its direct θc of 6.438e+04 K/W.
- regfile_1k, worst weighting: the tangent at θ = 30 K/W lies at 392.08 °C on the fit, beyond the direct runs, which end at 290 °C. That figure is the fit's extension only and was not measured directly. The direct runs still show the block stable at θ, which lies below its direct θc of 6.37e+04 K/W.
- regfile_1k, best weighting: the tangent at θ = 30 K/W lies at 391.06 °C on the fit, beyond the direct runs, which end at 290 °C. That figure is the fit's extension only and was not measured directly. The direct runs still show the block stable at θ, which lies below its direct θc of 6.574e+04 K/W.
- regfile_1k, park weighting: the tangent at θ = 30 K/W lies at 392.31 °C on the fit, beyond the direct runs, which end at 290 °C. That figure is the fit's extension only and was not measured directly. The direct runs still show the block stable at θ, which lies below its direct θc of 6.498e+04 K/W.

## Delay and slew tables

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, fast_1p32V_m40C) on 2026-12-22, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

The cost of each characterised cell is given below (transients simulated in this run, the maximum time step over their loads, and their ngspice CPU; cached sessions count zero), with the unseen point whose delay or slew error is the largest share of its limit.

| cell | corner | arcs | transients | maximum step | ngspice CPU | CPU per transient | worst delay error | worst slew error |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | fast_1p32V_m40C | 4 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 5.87 ps of 6.57 ps (CLK->Q_N rise at 0.0576, 0.0122) | 1.99 ps of 2.36 ps (CLK->Q_N rise at 0.4851, 0.0122) |
| sg13g2_dfrbpq_2 | fast_1p32V_m40C | 2 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 3.14 ps of 6.58 ps (CLK->Q fall at 0.0576, 0.0122) | 0.73 ps of 2.03 ps (CLK->Q fall at 1.263, 0.0312) |
| sg13g2_sdfbbp_1 | fast_1p32V_m40C | 8 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 4.99 ps of 7.42 ps (RESET_B->Q_N rise at 0.0576, 0.0122) | 1.88 ps of 2.00 ps (CLK->Q rise at 0.0966, 0.0122) |
| sg13g2_dlhq_1 | fast_1p32V_m40C | 2 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 3.87 ps of 6.85 ps (GATE->Q fall at 0.0576, 0.0122) | 1.43 ps of 2.00 ps (GATE->Q rise at 2.5074, 0.0122) |
| sg13g2_dllrq_1 | fast_1p32V_m40C | 4 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 4.94 ps of 7.50 ps (RESET_B->Q fall at 0.4851, 0.0066) | 2.51 ps of 2.87 ps (RESET_B->Q rise at 1.5741, 0.0066) |
| sg13g2_slgcp_1 | fast_1p32V_m40C | 1 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 11.09 ps of 12.17 ps (CLK->GCLK fall at 1.8852, 0.0122) | 1.89 ps of 2.38 ps (CLK->GCLK rise at 0.9519, 0.0066) |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 4 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 10.11 ps of 12.63 ps (RESET_B->Q_N rise at 0.0186, 0.0122) | 1.68 ps of 2.00 ps (CLK->Q rise at 0.0966, 0.0066) |
| sg13g2_dfrbpq_2 | typ_1p20V_25C | 2 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 5.08 ps of 14.81 ps (CLK->Q fall at 0.4851, 0.0122) | 1.02 ps of 2.00 ps (CLK->Q rise at 0.3294, 0.0122) |
| sg13g2_sdfbbp_1 | typ_1p20V_25C | 8 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 12.11 ps of 16.70 ps (SET_B->Q_N fall at 0.9519, 0.0066) | 2.32 ps of 2.56 ps (CLK->Q_N fall at 0.174, 0.0066) |
| sg13g2_dlhq_1 | typ_1p20V_25C | 2 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 3.51 ps of 9.77 ps (GATE->Q fall at 0.0576, 0.0122) | 1.94 ps of 2.93 ps (GATE->Q rise at 2.5074, 0.0122) |
| sg13g2_dllrq_1 | typ_1p20V_25C | 4 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 9.38 ps of 13.91 ps (RESET_B->Q fall at 0.9519, 0.0066) | 3.89 ps of 4.00 ps (RESET_B->Q rise at 1.8852, 0.0066) |
| sg13g2_slgcp_1 | typ_1p20V_25C | 1 | 0 | 4.3 to 15 ps | 0.0 s | n/a | 17.63 ps of 18.45 ps (CLK->GCLK rise at 1.8852, 0.0122) | 5.41 ps of 5.53 ps (CLK->GCLK rise at 2.5074, 0.0122) |

Arcs left out of the library: none.

## Constraint tables

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, fast_1p32V_m40C) on 2026-12-22, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

The cost of each characterised cell is given below (searches and transients simulated in this run and their ngspice CPU; cached sessions count zero).

| cell | corner | checks | searches | single trials | transients | maximum step | ngspice CPU | CPU per transient |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | fast_1p32V_m40C | 6 | 431 | 1406 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_dfrbpq_2 | fast_1p32V_m40C | 6 | 434 | 1408 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_sdfbbp_1 | fast_1p32V_m40C | 15 | 1930 | 21669 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_dlhq_1 | fast_1p32V_m40C | 3 | 279 | 902 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_dllrq_1 | fast_1p32V_m40C | 6 | 418 | 1339 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_slgcp_1 | fast_1p32V_m40C | 5 | 495 | 1563 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 6 | 433 | 1411 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_dfrbpq_2 | typ_1p20V_25C | 6 | 434 | 1406 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_sdfbbp_1 | typ_1p20V_25C | 15 | 1984 | 22260 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_dlhq_1 | typ_1p20V_25C | 3 | 314 | 1062 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_dllrq_1 | typ_1p20V_25C | 6 | 449 | 1487 | 0 | 10 ps | 0.0 s | n/a |
| sg13g2_slgcp_1 | typ_1p20V_25C | 5 | 476 | 1503 | 0 | 10 ps | 0.0 s | n/a |

The worst unseen error of each cell against its limit is given below.

| cell | corner | worst unseen error |
|---|---|---|
| sg13g2_dfrbp_1 | fast_1p32V_m40C | 1.59 ps of 2.00 ps |
| sg13g2_dfrbpq_2 | fast_1p32V_m40C | 5.02 ps of 6.43 ps |
| sg13g2_sdfbbp_1 | fast_1p32V_m40C | 2.84 ps of 3.03 ps |
| sg13g2_dlhq_1 | fast_1p32V_m40C | 3.75 ps of 3.84 ps |
| sg13g2_dllrq_1 | fast_1p32V_m40C | 3.40 ps of 3.76 ps |
| sg13g2_slgcp_1 | fast_1p32V_m40C | 2.19 ps of 2.53 ps |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 9.85 ps of 11.45 ps |
| sg13g2_dfrbpq_2 | typ_1p20V_25C | 10.74 ps of 11.30 ps |
| sg13g2_sdfbbp_1 | typ_1p20V_25C | 1.48 ps of 2.00 ps |
| sg13g2_dlhq_1 | typ_1p20V_25C | 6.67 ps of 6.78 ps |
| sg13g2_dllrq_1 | typ_1p20V_25C | 3.16 ps of 5.28 ps |
| sg13g2_slgcp_1 | typ_1p20V_25C | 2.22 ps of 2.86 ps |

Checks left out of the library: none.

## Internal power

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, fast_1p32V_m40C) on 2026-12-22, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

The groups and the cost of the input pins' own runs are given below (output groups come from the delay runs; cached sessions count zero).

| cell | corner | output groups | input groups | transients | maximum step | ngspice CPU | CPU per transient |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | fast_1p32V_m40C | 4 | 16 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_dfrbpq_2 | fast_1p32V_m40C | 2 | 16 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_sdfbbp_1 | fast_1p32V_m40C | 8 | 208 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_dlhq_1 | fast_1p32V_m40C | 2 | 4 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_dllrq_1 | fast_1p32V_m40C | 3 | 11 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_slgcp_1 | fast_1p32V_m40C | 1 | 16 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 4 | 16 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_dfrbpq_2 | typ_1p20V_25C | 2 | 16 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_sdfbbp_1 | typ_1p20V_25C | 8 | 208 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_dlhq_1 | typ_1p20V_25C | 2 | 4 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_dllrq_1 | typ_1p20V_25C | 3 | 11 | 0 | 4.3 ps | 0.0 s | n/a |
| sg13g2_slgcp_1 | typ_1p20V_25C | 1 | 16 | 0 | 4.3 ps | 0.0 s | n/a |

The step convergence is given below. Every output table is held at every slew of the lightest and the heaviest load of each distinct maximum step of its index: each kept side state is run again there at a quarter of the step, and the table's value must lie within 1% of the mean of those runs. The worst point of each table is given, in the library's energy unit; a table that misses is left out of the library.

| cell | power table | steps | points | worst error | at (slew, load, step) | table value | quarter step's value | result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK->Q rising_edge fall_power | 4.3, 11.02, 15 ps | 28 | 0.654% | 0.0186, 0.039 at 15 ps | 0.016746 | 0.016638 | pass |
| sg13g2_dfrbp_1 | CLK->Q rising_edge rise_power | 4.3, 7.66, 11.02, 15 ps | 40 | 0.439% | 0.0966, 0.039 at 15 ps | 0.016214 | 0.016143 | pass |
| sg13g2_dfrbp_1 | RESET_B->Q clear fall_power | 4.3, 11.02, 15 ps | 28 | 0.306% | 0.0966, 0.039 at 15 ps | 0.019701 | 0.01964 | pass |
| sg13g2_dfrbp_1 | CLK->Q_N rising_edge fall_power | 4.3, 5.98, 7.66, 11.02, 15 ps | 42 | 0.439% | 0.0966, 0.039 at 15 ps | 0.016214 | 0.016143 | pass |
| sg13g2_dfrbp_1 | CLK->Q_N rising_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.654% | 0.0186, 0.039 at 15 ps | 0.016746 | 0.016638 | pass |
| sg13g2_dfrbp_1 | RESET_B->Q_N preset rise_power | 4.3, 11.02, 15 ps | 28 | 0.306% | 0.0966, 0.039 at 15 ps | 0.019701 | 0.01964 | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge fall_power | 4.3, 11.02, 15 ps | 28 | 0.852% | 0.0966, 0.039 at 15 ps | 0.03122 | 0.030957 | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge rise_power | 2.15, 5.51, 7.5 ps | 28 | 0.255% | 0.0966, 0.039 at 7.5 ps | 0.030254 | 0.030177 | pass |
| sg13g2_dfrbpq_2 | RESET_B->Q clear fall_power | 4.3, 11.02, 15 ps | 28 | 0.444% | 0.0966, 0.039 at 15 ps | 0.036656 | 0.036494 | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE fall_power | 4.3, 11.02, 15 ps | 28 | 0.666% | 0.0966, 0.039 at 15 ps | 0.017308 | 0.017194 | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE rise_power | 4.3, 11.02, 15 ps | 28 | 0.605% | 0.0966, 0.039 at 15 ps | 0.018457 | 0.018346 | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge fall_power | 4.3, 11.02, 15 ps | 28 | 0.666% | 0.0966, 0.039 at 15 ps | 0.017307 | 0.017193 | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.605% | 0.0966, 0.039 at 15 ps | 0.018457 | 0.018346 | pass |
| sg13g2_sdfbbp_1 | RESET_B->Q clear fall_power | 4.3, 11.02, 15 ps | 28 | 0.229% | 0.174, 0.039 at 15 ps | 0.022506 | 0.022454 | pass |
| sg13g2_sdfbbp_1 | SET_B->Q preset rise_power | 4.3, 7.66, 11.02, 15 ps | 35 | 0.277% | 0.174, 0.039 at 15 ps | 0.022394 | 0.022332 | pass |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE fall_power | 4.3, 7.66, 11.02, 15 ps | 40 | 0.605% | 0.0966, 0.039 at 15 ps | 0.018457 | 0.018346 | pass |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE rise_power | 4.3, 11.02, 15 ps | 28 | 0.666% | 0.0966, 0.039 at 15 ps | 0.017308 | 0.017194 | pass |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge fall_power | 4.3, 7.66, 11.02, 15 ps | 40 | 0.605% | 0.0966, 0.039 at 15 ps | 0.018457 | 0.018346 | pass |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.666% | 0.0966, 0.039 at 15 ps | 0.017307 | 0.017193 | pass |
| sg13g2_sdfbbp_1 | RESET_B->Q_N preset rise_power | 4.3, 11.02, 15 ps | 28 | 0.229% | 0.174, 0.039 at 15 ps | 0.022506 | 0.022454 | pass |
| sg13g2_sdfbbp_1 | SET_B->Q_N clear fall_power | 4.3, 7.66, 11.02, 15 ps | 45 | 0.277% | 0.174, 0.039 at 15 ps | 0.022394 | 0.022332 | pass |
| sg13g2_dlhq_1 | D->Q combinational fall_power | 4.3, 11.02, 15 ps | 28 | 0.350% | 0.0966, 0.039 at 15 ps | 0.025231 | 0.025143 | pass |
| sg13g2_dlhq_1 | D->Q combinational rise_power | 4.3, 11.02, 15 ps | 28 | 0.405% | 0.0186, 0.039 at 15 ps | 0.019813 | 0.019733 | pass |
| sg13g2_dlhq_1 | GATE->Q rising_edge fall_power | 4.3, 11.02, 15 ps | 28 | 0.919% | 0.174, 0.039 at 15 ps | 0.023754 | 0.023538 | pass |
| sg13g2_dlhq_1 | GATE->Q rising_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.956% | 0.0966, 0.039 at 15 ps | 0.022004 | 0.021796 | pass |
| sg13g2_dllrq_1 | D->Q combinational fall_power | 4.3, 11.02, 15 ps | 28 | 0.408% | 0.174, 0.039 at 15 ps | 0.025526 | 0.025422 | pass |
| sg13g2_dllrq_1 | D->Q combinational rise_power | 4.3, 11.02, 15 ps | 28 | 0.378% | 0.0186, 0.039 at 15 ps | 0.019741 | 0.019667 | pass |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge fall_power | 4.3, 11.02, 15 ps | 28 | 0.787% | 0.0966, 0.039 at 15 ps | 0.028434 | 0.028212 | pass |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.392% | 0.0966, 0.039 at 15 ps | 0.029113 | 0.028999 | pass |
| sg13g2_dllrq_1 | RESET_B->Q clear fall_power | 4.3, 7.66, 11.02, 15 ps | 45 | 0.212% | 0.174, 0.039 at 15 ps | 0.018948 | 0.018908 | pass |
| sg13g2_dllrq_1 | RESET_B->Q combinational_rise rise_power | 4.3, 7.66, 11.02, 15 ps | 40 | 0.349% | 0.0186, 0.039 at 15 ps | 0.009255 | 0.0092228 | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational fall_power | 4.3, 11.02, 15 ps | 28 | 0.630% | 0.0966, 0.039 at 15 ps | 0.025308 | 0.02515 | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational rise_power | 4.3, 7.66, 11.02, 15 ps | 40 | 0.636% | 0.174, 0.039 at 15 ps | 0.014648 | 0.014556 | pass |
| sg13g2_dfrbp_1 | CLK->Q rising_edge fall_power | 4.3, 11.02, 15 ps | 28 | 0.286% | 0.0966, 0.039 at 15 ps | 0.013221 | 0.013183 | pass |
| sg13g2_dfrbp_1 | CLK->Q rising_edge rise_power | 4.3, 7.66, 11.02, 15 ps | 35 | 0.223% | 0.0966, 0.039 at 15 ps | 0.012863 | 0.012834 | pass |
| sg13g2_dfrbp_1 | RESET_B->Q clear fall_power | 4.3, 11.02, 15 ps | 28 | 0.113% | 0.0966, 0.039 at 15 ps | 0.01562 | 0.015602 | pass |
| sg13g2_dfrbp_1 | CLK->Q_N rising_edge fall_power | 4.3, 5.98, 7.66, 11.02, 15 ps | 42 | 0.223% | 0.0966, 0.039 at 15 ps | 0.012863 | 0.012834 | pass |
| sg13g2_dfrbp_1 | CLK->Q_N rising_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.286% | 0.0966, 0.039 at 15 ps | 0.013221 | 0.013183 | pass |
| sg13g2_dfrbp_1 | RESET_B->Q_N preset rise_power | 4.3, 11.02, 15 ps | 28 | 0.113% | 0.0966, 0.039 at 15 ps | 0.01562 | 0.015602 | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge fall_power | 4.3, 11.02, 15 ps | 28 | 0.294% | 0.0966, 0.039 at 15 ps | 0.024562 | 0.02449 | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.330% | 0.174, 0.039 at 15 ps | 0.024034 | 0.023955 | pass |
| sg13g2_dfrbpq_2 | RESET_B->Q clear fall_power | 4.3, 11.02, 15 ps | 28 | 0.114% | 0.0966, 0.039 at 15 ps | 0.029083 | 0.02905 | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE fall_power | 4.3, 11.02, 15 ps | 28 | 0.253% | 0.0966, 0.039 at 15 ps | 0.013768 | 0.013733 | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE rise_power | 4.3, 11.02, 15 ps | 28 | 0.196% | 0.0966, 0.039 at 15 ps | 0.01464 | 0.014611 | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge fall_power | 4.3, 11.02, 15 ps | 28 | 0.253% | 0.0966, 0.039 at 15 ps | 0.013767 | 0.013733 | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.196% | 0.0966, 0.039 at 15 ps | 0.014639 | 0.014611 | pass |
| sg13g2_sdfbbp_1 | RESET_B->Q clear fall_power | 4.3, 11.02, 15 ps | 28 | 0.106% | 0.0966, 0.039 at 15 ps | 0.017991 | 0.017972 | pass |
| sg13g2_sdfbbp_1 | SET_B->Q preset rise_power | 4.3, 7.66, 11.02, 15 ps | 40 | 0.141% | 0.0966, 0.039 at 15 ps | 0.017932 | 0.017906 | pass |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE fall_power | 4.3, 7.66, 11.02, 15 ps | 35 | 0.196% | 0.0966, 0.039 at 15 ps | 0.01464 | 0.014611 | pass |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE rise_power | 4.3, 11.02, 15 ps | 28 | 0.253% | 0.0966, 0.039 at 15 ps | 0.013768 | 0.013733 | pass |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge fall_power | 4.3, 7.66, 11.02, 15 ps | 35 | 0.196% | 0.0966, 0.039 at 15 ps | 0.014639 | 0.014611 | pass |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.253% | 0.0966, 0.039 at 15 ps | 0.013767 | 0.013733 | pass |
| sg13g2_sdfbbp_1 | RESET_B->Q_N preset rise_power | 4.3, 11.02, 15 ps | 28 | 0.106% | 0.0966, 0.039 at 15 ps | 0.017991 | 0.017972 | pass |
| sg13g2_sdfbbp_1 | SET_B->Q_N clear fall_power | 4.3, 7.66, 11.02, 15 ps | 40 | 0.141% | 0.0966, 0.039 at 15 ps | 0.017932 | 0.017906 | pass |
| sg13g2_dlhq_1 | D->Q combinational fall_power | 4.3, 11.02, 15 ps | 28 | 0.093% | 0.174, 0.039 at 15 ps | 0.019935 | 0.019916 | pass |
| sg13g2_dlhq_1 | D->Q combinational rise_power | 4.3, 11.02, 15 ps | 28 | 0.144% | 0.0966, 0.039 at 15 ps | 0.015639 | 0.015616 | pass |
| sg13g2_dlhq_1 | GATE->Q rising_edge fall_power | 4.3, 11.02, 15 ps | 28 | 0.281% | 0.174, 0.039 at 15 ps | 0.01841 | 0.018358 | pass |
| sg13g2_dlhq_1 | GATE->Q rising_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.245% | 0.0186, 0.0234 at 11.02 ps | 0.017707 | 0.017751 | pass |
| sg13g2_dllrq_1 | D->Q combinational fall_power | 4.3, 11.02, 15 ps | 28 | 0.124% | 0.174, 0.039 at 15 ps | 0.01984 | 0.019816 | pass |
| sg13g2_dllrq_1 | D->Q combinational rise_power | 4.3, 11.02, 15 ps | 28 | 0.180% | 0.0186, 0.039 at 15 ps | 0.015943 | 0.015914 | pass |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge fall_power | 4.3, 11.02, 15 ps | 28 | 0.234% | 0.174, 0.039 at 15 ps | 0.02243 | 0.022377 | pass |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge rise_power | 4.3, 11.02, 15 ps | 28 | 0.102% | 0.3294, 0.039 at 15 ps | 0.023455 | 0.023431 | pass |
| sg13g2_dllrq_1 | RESET_B->Q clear fall_power | 4.3, 7.66, 11.02, 15 ps | 40 | 0.139% | 0.0966, 0.039 at 15 ps | 0.014981 | 0.01496 | pass |
| sg13g2_dllrq_1 | RESET_B->Q combinational_rise rise_power | 4.3, 7.66, 11.02, 15 ps | 35 | 0.193% | 0.0186, 0.039 at 15 ps | 0.0075369 | 0.0075224 | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational fall_power | 4.3, 11.02, 15 ps | 28 | 0.206% | 0.0966, 0.039 at 15 ps | 0.019751 | 0.01971 | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational rise_power | 4.3, 11.02, 15 ps | 28 | 0.344% | 0.0186, 0.0234 at 11.02 ps | 0.011692 | 0.011733 | pass |

A table that missed was run again at every grid point and cell centre at 1/2 of its step, up to 2 times, and held again at a quarter of its new step; its delay and slew tables keep the delay runs. The tables run again are given below.

| cell | power table | round | steps after | worst before | worst after |
|---|---|---|---|---|---|
| sg13g2_dfrbpq_2 | CLK->Q rising_edge rise_power | 1 | 2.15, 5.51, 7.5 ps | 1.017% at 0.0966, 0.039, 15 ps | 0.255% at 0.0966, 0.039, 7.5 ps |

The cost of the step convergence is given below (transients at a quarter of each table's step; cached sessions count zero).

| cell | corner | tables | transients | maximum steps | ngspice CPU | CPU per transient |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | fast_1p32V_m40C | 6 | 0 | 1.075, 1.495, 1.915, 2.755, 3.75 ps | 0.0 s | n/a |
| sg13g2_dfrbpq_2 | fast_1p32V_m40C | 3 | 85 | 0.5375, 1.075, 1.377, 1.875, 2.755, 3.75 ps | 22.4 s | 0.264 s |
| sg13g2_sdfbbp_1 | fast_1p32V_m40C | 12 | 0 | 1.075, 1.915, 2.755, 3.75 ps | 0.0 s | n/a |
| sg13g2_dlhq_1 | fast_1p32V_m40C | 4 | 0 | 1.075, 2.755, 3.75 ps | 0.0 s | n/a |
| sg13g2_dllrq_1 | fast_1p32V_m40C | 6 | 0 | 1.075, 1.915, 2.755, 3.75 ps | 0.0 s | n/a |
| sg13g2_slgcp_1 | fast_1p32V_m40C | 2 | 0 | 1.075, 1.915, 2.755, 3.75 ps | 0.0 s | n/a |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 6 | 0 | 1.075, 1.495, 1.915, 2.755, 3.75 ps | 0.0 s | n/a |
| sg13g2_dfrbpq_2 | typ_1p20V_25C | 3 | 0 | 1.075, 2.755, 3.75 ps | 0.0 s | n/a |
| sg13g2_sdfbbp_1 | typ_1p20V_25C | 12 | 0 | 1.075, 1.915, 2.755, 3.75 ps | 0.0 s | n/a |
| sg13g2_dlhq_1 | typ_1p20V_25C | 4 | 0 | 1.075, 2.755, 3.75 ps | 0.0 s | n/a |
| sg13g2_dllrq_1 | typ_1p20V_25C | 6 | 0 | 1.075, 1.915, 2.755, 3.75 ps | 0.0 s | n/a |
| sg13g2_slgcp_1 | typ_1p20V_25C | 2 | 0 | 1.075, 2.755, 3.75 ps | 0.0 s | n/a |

The long window is given below. At the edge or combinational arc and grid point where the written rise_power and fall_power differ most, every kept side state of the rising output is run again with a window four times as long; the written rise_power must lie within 5% of the mean of those runs. The fall_power's distance from the same mean shows what a swapped edge would give. Where every such pair was left out, the table and point of the largest written energy of any arc are held alone, and the error column gives that table's.

| cell | arc | slew, load | rise_power | fall_power | rise and fall differ | side states | long runs' mean | rise_power error | fall_power error | maximum step | transients | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK->Q rising_edge | 0.3294, 0.039 | 0.017182 | 0.017907 | 4.0% | 1 | 0.0172 | 0.11% | 4.11% | 15 ps | 0 | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge | 0.3294, 0.039 | 0.032207 | 0.033499 | 3.9% | 1 | 0.032399 | 0.59% | 3.40% | 15 ps | 0 | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | 0.174, 0.001 | 0.018179 | 0.016865 | 7.2% | 4 | 0.018216 | 0.20% | 7.42% | 4.3 ps | 0 | pass |
| sg13g2_dlhq_1 | D->Q combinational | 0.0966, 0.001 | 0.019002 | 0.024402 | 22.1% | 1 | 0.019064 | 0.32% | 28.00% | 4.3 ps | 0 | pass |
| sg13g2_dllrq_1 | D->Q combinational | 0.0966, 0.0234 | 0.019544 | 0.024956 | 21.7% | 1 | 0.019595 | 0.26% | 27.36% | 11.02 ps | 0 | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational | 0.0966, 0.001 | 0.013433 | 0.024558 | 45.3% | 3 | 0.013457 | 0.18% | 82.50% | 4.3 ps | 0 | pass |
| sg13g2_dfrbp_1 | CLK->Q rising_edge | 1.263, 0.0234 | 0.014504 | 0.015241 | 4.8% | 1 | 0.014518 | 0.10% | 4.98% | 11.02 ps | 0 | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge | 1.263, 0.0234 | 0.027366 | 0.028623 | 4.4% | 1 | 0.027397 | 0.11% | 4.47% | 11.02 ps | 0 | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | 0.6408, 0.001 | 0.014898 | 0.013811 | 7.3% | 4 | 0.014931 | 0.22% | 7.50% | 4.3 ps | 0 | pass |
| sg13g2_dlhq_1 | D->Q combinational | 0.174, 0.001 | 0.015103 | 0.019323 | 21.8% | 1 | 0.015165 | 0.41% | 27.41% | 4.3 ps | 0 | pass |
| sg13g2_dllrq_1 | D->Q combinational | 0.0966, 0.001 | 0.015133 | 0.019168 | 21.1% | 1 | 0.015186 | 0.35% | 26.22% | 4.3 ps | 0 | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational | 0.174, 0.001 | 0.010716 | 0.01929 | 44.4% | 3 | 0.010742 | 0.24% | 79.57% | 4.3 ps | 0 | pass |

Between the grid points, the event energy at every cell centre that the delay check ran is held against the table's interpolation within 5% or 0.1 fJ. The centre of each cell whose error is the largest share of its limit is given below; a miss is reported here and is not an accuracy gate of the specification.

| cell | table | centre (slew, load) | error against its limit |
|---|---|---|---|
| sg13g2_dfrbp_1 | CLK->Q_N rising_edge fall | 0.0576, 0.0038 | 0.224 fJ of 1.567 fJ |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge fall | 0.0576, 0.0519 | 0.197 fJ of 1.550 fJ |
| sg13g2_sdfbbp_1 | SET_B->Q_N clear fall | 1.10745, 0.0066 | 0.323 fJ of 2.860 fJ |
| sg13g2_dlhq_1 | GATE->Q rising_edge fall | 0.0576, 0.0312 | 0.217 fJ of 1.137 fJ |
| sg13g2_dllrq_1 | RESET_B->Q combinational_rise rise | 0.4851, 0.0066 | 0.186 fJ of 0.534 fJ |
| sg13g2_slgcp_1 | CLK->GCLK combinational rise | 0.0576, 0.0312 | 0.225 fJ of 0.696 fJ |
| sg13g2_dfrbp_1 | CLK->Q rising_edge fall | 0.1353, 0.0122 | 0.199 fJ of 1.303 fJ |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge fall | 0.2517, 0.0122 | 0.134 fJ of 1.221 fJ |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE fall | 0.1353, 0.0122 | 0.179 fJ of 1.352 fJ |
| sg13g2_dlhq_1 | GATE->Q rising_edge fall | 0.2517, 0.0122 | 0.145 fJ of 0.919 fJ |
| sg13g2_dllrq_1 | RESET_B->Q combinational_rise rise | 1.8852, 0.0066 | 0.163 fJ of 0.543 fJ |
| sg13g2_slgcp_1 | CLK->GCLK combinational rise | 1.8852, 0.0122 | 0.246 fJ of 0.991 fJ |

Tables left out of the library:

- none
