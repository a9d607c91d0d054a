# Audit summary

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C) on 2026-12-21, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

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

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C) on 2026-12-21, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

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

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C) on 2026-12-21, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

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

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C) on 2026-12-21, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

The cost of each characterised cell is given below (transients simulated in this run and their ngspice CPU; cached sessions count zero), with the cell centre whose delay or slew error is the largest share of its limit.

| cell | corner | arcs | transients | ngspice CPU | worst delay error | worst slew error |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | slow_1p08V_125C | 4 | 0 | 0.0 s | 16.64 ps of 21.23 ps (RESET_B->Q_N rise at 0.0576, 0.0122) | 3.90 ps of 4.53 ps (CLK->Q rise at 1.8852, 0.0122) |
| sg13g2_dfrbpq_2 | slow_1p08V_125C | 2 | 0 | 0.0 s | 9.09 ps of 26.03 ps (CLK->Q fall at 0.9519, 0.0122) | 1.54 ps of 2.83 ps (CLK->Q rise at 1.8852, 0.0122) |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | 8 | 0 | 0.0 s | 15.99 ps of 23.15 ps (SET_B->Q_N fall at 0.9519, 0.0066) | 3.49 ps of 4.06 ps (CLK->Q_N fall at 0.2517, 0.0066) |
| sg13g2_dlhq_1 | slow_1p08V_125C | 2 | 0 | 0.0 s | 10.49 ps of 30.24 ps (GATE->Q fall at 1.8852, 0.0122) | 2.61 ps of 4.50 ps (GATE->Q rise at 1.8852, 0.0122) |
| sg13g2_dllrq_1 | slow_1p08V_125C | 4 | 0 | 0.0 s | 26.65 ps of 27.67 ps (RESET_B->Q fall at 1.8852, 0.0122) | 2.34 ps of 4.78 ps (RESET_B->Q rise at 0.2517, 0.0122) |
| sg13g2_slgcp_1 | slow_1p08V_125C | 1 | 0 | 0.0 s | 23.68 ps of 27.08 ps (CLK->GCLK rise at 1.8852, 0.0122) | 2.42 ps of 4.99 ps (CLK->GCLK rise at 0.4851, 0.0122) |
| sg13g2_dfrbp_1 | fast_1p32V_m40C | 4 | 0 | 0.0 s | 5.87 ps of 6.57 ps (CLK->Q_N rise at 0.0576, 0.0122) | 1.99 ps of 2.36 ps (CLK->Q_N rise at 0.4851, 0.0122) |
| sg13g2_dfrbpq_2 | fast_1p32V_m40C | 2 | 0 | 0.0 s | 3.14 ps of 6.58 ps (CLK->Q fall at 0.0576, 0.0122) | 0.71 ps of 2.01 ps (RESET_B->Q fall at 1.8852, 0.0312) |
| sg13g2_sdfbbp_1 | fast_1p32V_m40C | 8 | 0 | 0.0 s | 4.99 ps of 7.42 ps (RESET_B->Q_N rise at 0.0576, 0.0122) | 1.85 ps of 2.00 ps (CLK->Q rise at 1.8852, 0.0122) |
| sg13g2_dlhq_1 | fast_1p32V_m40C | 2 | 0 | 0.0 s | 3.87 ps of 6.85 ps (GATE->Q fall at 0.0576, 0.0122) | 1.26 ps of 2.00 ps (D->Q rise at 0.2517, 0.0122) |
| sg13g2_dllrq_1 | fast_1p32V_m40C | 4 | 0 | 0.0 s | 4.94 ps of 7.50 ps (RESET_B->Q fall at 0.4851, 0.0066) | 2.51 ps of 2.87 ps (RESET_B->Q rise at 1.5741, 0.0066) |
| sg13g2_slgcp_1 | fast_1p32V_m40C | 1 | 0 | 0.0 s | 11.09 ps of 12.17 ps (CLK->GCLK fall at 1.8852, 0.0122) | 1.89 ps of 2.38 ps (CLK->GCLK rise at 0.9519, 0.0066) |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 4 | 0 | 0.0 s | 10.20 ps of 13.47 ps (RESET_B->Q_N rise at 0.0576, 0.0122) | 2.89 ps of 2.93 ps (CLK->Q rise at 1.8852, 0.0122) |
| sg13g2_dfrbpq_2 | typ_1p20V_25C | 2 | 0 | 0.0 s | 5.08 ps of 14.81 ps (CLK->Q fall at 0.4851, 0.0122) | 0.97 ps of 2.00 ps (CLK->Q rise at 0.4851, 0.0122) |
| sg13g2_sdfbbp_1 | typ_1p20V_25C | 8 | 0 | 0.0 s | 12.11 ps of 16.70 ps (SET_B->Q_N fall at 0.9519, 0.0066) | 2.30 ps of 2.56 ps (CLK->Q_N fall at 0.1353, 0.0066) |
| sg13g2_dlhq_1 | typ_1p20V_25C | 2 | 0 | 0.0 s | 3.51 ps of 9.77 ps (GATE->Q fall at 0.0576, 0.0122) | 1.80 ps of 2.92 ps (GATE->Q rise at 1.8852, 0.0122) |
| sg13g2_dllrq_1 | typ_1p20V_25C | 4 | 0 | 0.0 s | 18.35 ps of 19.37 ps (RESET_B->Q rise at 1.8852, 0.0122) | 3.93 ps of 4.86 ps (RESET_B->Q rise at 1.8852, 0.0122) |
| sg13g2_slgcp_1 | typ_1p20V_25C | 1 | 0 | 0.0 s | 17.63 ps of 18.45 ps (CLK->GCLK rise at 1.8852, 0.0122) | 2.44 ps of 2.81 ps (CLK->GCLK fall at 0.4851, 0.0122) |
| sg13g2_dfrbp_1 | slow_1p35V_125C | 4 | 0 | 0.0 s | 9.93 ps of 13.66 ps (RESET_B->Q_N rise at 0.0576, 0.0122) | 3.11 ps of 3.15 ps (CLK->Q rise at 1.8852, 0.0122) |
| sg13g2_dfrbpq_2 | slow_1p35V_125C | 2 | 0 | 0.0 s | 5.58 ps of 16.09 ps (CLK->Q fall at 0.9519, 0.0122) | 1.16 ps of 2.00 ps (CLK->Q rise at 0.1353, 0.0122) |
| sg13g2_sdfbbp_1 | slow_1p35V_125C | 8 | 0 | 0.0 s | 7.44 ps of 11.93 ps (SET_B->Q_N fall at 0.4851, 0.0066) | 2.78 ps of 3.16 ps (CLK->Q rise at 0.2517, 0.0122) |
| sg13g2_dlhq_1 | slow_1p35V_125C | 2 | 0 | 0.0 s | 6.38 ps of 16.92 ps (GATE->Q fall at 1.8852, 0.0122) | 2.33 ps of 3.13 ps (GATE->Q rise at 1.8852, 0.0122) |
| sg13g2_dllrq_1 | slow_1p35V_125C | 4 | 0 | 0.0 s | 16.25 ps of 16.34 ps (RESET_B->Q rise at 1.8852, 0.0122) | 4.40 ps of 5.09 ps (RESET_B->Q rise at 1.8852, 0.0122) |
| sg13g2_slgcp_1 | slow_1p35V_125C | 1 | 0 | 0.0 s | 15.54 ps of 15.55 ps (CLK->GCLK rise at 1.8852, 0.0122) | 4.02 ps of 5.14 ps (CLK->GCLK rise at 1.8852, 0.0122) |
| sg13g2_dfrbp_1 | typ_1p50V_25C | 4 | 0 | 0.0 s | 5.52 ps of 6.46 ps (CLK->Q_N rise at 0.0576, 0.0122) | 1.29 ps of 2.00 ps (CLK->Q rise at 0.9519, 0.0066) |
| sg13g2_dfrbpq_2 | typ_1p50V_25C | 2 | 0 | 0.0 s | 3.31 ps of 6.46 ps (CLK->Q fall at 0.0576, 0.0122) | 0.67 ps of 2.00 ps (CLK->Q rise at 0.0576, 0.0122) |
| sg13g2_sdfbbp_1 | typ_1p50V_25C | 8 | 0 | 0.0 s | 4.57 ps of 7.39 ps (RESET_B->Q_N rise at 0.0576, 0.0122) | 2.03 ps of 2.15 ps (CLK->Q rise at 0.2517, 0.0122) |
| sg13g2_dlhq_1 | typ_1p50V_25C | 2 | 0 | 0.0 s | 3.92 ps of 6.78 ps (GATE->Q fall at 0.0576, 0.0122) | 1.67 ps of 2.14 ps (GATE->Q rise at 1.8852, 0.0122) |
| sg13g2_dllrq_1 | typ_1p50V_25C | 4 | 0 | 0.0 s | 5.39 ps of 8.22 ps (RESET_B->Q rise at 0.9519, 0.0066) | 1.98 ps of 2.43 ps (RESET_B->Q rise at 0.9519, 0.0066) |
| sg13g2_slgcp_1 | typ_1p50V_25C | 1 | 0 | 0.0 s | 7.68 ps of 9.70 ps (CLK->GCLK fall at 0.9519, 0.0122) | 1.66 ps of 2.45 ps (CLK->GCLK rise at 0.9519, 0.0066) |
| sg13g2_dfrbp_1 | fast_1p65V_m40C | 4 | 0 | 0.0 s | 3.45 ps of 4.49 ps (CLK->Q_N fall at 0.0576, 0.0066) | 1.59 ps of 2.00 ps (CLK->Q_N fall at 1.8852, 0.0066) |
| sg13g2_dfrbpq_2 | fast_1p65V_m40C | 2 | 0 | 0.0 s | 2.98 ps of 4.73 ps (CLK->Q fall at 0.0576, 0.0122) | 1.80 ps of 3.73 ps (CLK->Q fall at 1.8852, 0.0864) |
| sg13g2_sdfbbp_1 | fast_1p65V_m40C | 8 | 0 | 0.0 s | 4.31 ps of 5.42 ps (RESET_B->Q_N rise at 0.0576, 0.0122) | 1.70 ps of 2.00 ps (SET_B->Q rise at 1.8852, 0.0122) |
| sg13g2_dlhq_1 | fast_1p65V_m40C | 2 | 0 | 0.0 s | 3.54 ps of 4.92 ps (GATE->Q fall at 0.0576, 0.0122) | 1.08 ps of 2.00 ps (GATE->Q rise at 1.8852, 0.0122) |
| sg13g2_dllrq_1 | fast_1p65V_m40C | 4 | 0 | 0.0 s | 7.44 ps of 7.86 ps (RESET_B->Q rise at 1.8852, 0.0122) | 2.70 ps of 3.09 ps (RESET_B->Q rise at 1.8852, 0.0122) |
| sg13g2_slgcp_1 | fast_1p65V_m40C | 1 | 0 | 0.0 s | 6.80 ps of 7.21 ps (CLK->GCLK rise at 1.8852, 0.0122) | 2.09 ps of 3.13 ps (CLK->GCLK rise at 1.8852, 0.0122) |

Arcs left out of the library: none.

## Constraint tables

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C) on 2026-12-21, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

The cost of each characterised cell is given below (searches and transients simulated in this run and their ngspice CPU; cached sessions count zero).

| cell | corner | checks | searches | single trials | transients | ngspice CPU |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | slow_1p08V_125C | 6 | 220 | 232 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | slow_1p08V_125C | 6 | 229 | 246 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | 15 | 1585 | 8956 | 0 | 0.0 s |
| sg13g2_dlhq_1 | slow_1p08V_125C | 3 | 241 | 340 | 0 | 0.0 s |
| sg13g2_dllrq_1 | slow_1p08V_125C | 6 | 348 | 466 | 0 | 0.0 s |
| sg13g2_slgcp_1 | slow_1p08V_125C | 5 | 371 | 474 | 0 | 0.0 s |
| sg13g2_dfrbp_1 | fast_1p32V_m40C | 6 | 320 | 452 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | fast_1p32V_m40C | 6 | 366 | 525 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | fast_1p32V_m40C | 15 | 1716 | 10875 | 0 | 0.0 s |
| sg13g2_dlhq_1 | fast_1p32V_m40C | 3 | 202 | 293 | 0 | 0.0 s |
| sg13g2_dllrq_1 | fast_1p32V_m40C | 6 | 322 | 469 | 0 | 0.0 s |
| sg13g2_slgcp_1 | fast_1p32V_m40C | 5 | 414 | 604 | 0 | 0.0 s |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 6 | 322 | 430 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | typ_1p20V_25C | 6 | 309 | 408 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | typ_1p20V_25C | 15 | 1645 | 9772 | 0 | 0.0 s |
| sg13g2_dlhq_1 | typ_1p20V_25C | 3 | 231 | 335 | 0 | 0.0 s |
| sg13g2_dllrq_1 | typ_1p20V_25C | 6 | 376 | 539 | 0 | 0.0 s |
| sg13g2_slgcp_1 | typ_1p20V_25C | 5 | 358 | 482 | 0 | 0.0 s |
| sg13g2_dfrbp_1 | slow_1p35V_125C | 6 | 284 | 376 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | slow_1p35V_125C | 6 | 265 | 342 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | slow_1p35V_125C | 15 | 1462 | 9177 | 0 | 0.0 s |
| sg13g2_dlhq_1 | slow_1p35V_125C | 3 | 242 | 349 | 0 | 0.0 s |
| sg13g2_dllrq_1 | slow_1p35V_125C | 6 | 336 | 487 | 0 | 0.0 s |
| sg13g2_slgcp_1 | slow_1p35V_125C | 5 | 364 | 475 | 0 | 0.0 s |
| sg13g2_dfrbp_1 | typ_1p50V_25C | 6 | 326 | 452 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | typ_1p50V_25C | 6 | 297 | 414 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | typ_1p50V_25C | 15 | 1571 | 9252 | 0 | 0.0 s |
| sg13g2_dlhq_1 | typ_1p50V_25C | 3 | 186 | 251 | 0 | 0.0 s |
| sg13g2_dllrq_1 | typ_1p50V_25C | 6 | 315 | 453 | 0 | 0.0 s |
| sg13g2_slgcp_1 | typ_1p50V_25C | 5 | 379 | 528 | 0 | 0.0 s |
| sg13g2_dfrbp_1 | fast_1p65V_m40C | 6 | 348 | 524 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | fast_1p65V_m40C | 6 | 330 | 473 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | fast_1p65V_m40C | 14 | 1995 | 11826 | 0 | 0.0 s |
| sg13g2_dlhq_1 | fast_1p65V_m40C | 3 | 217 | 299 | 0 | 0.0 s |
| sg13g2_dllrq_1 | fast_1p65V_m40C | 6 | 282 | 385 | 0 | 0.0 s |
| sg13g2_slgcp_1 | fast_1p65V_m40C | 5 | 407 | 582 | 0 | 0.0 s |

The worst unseen error of each cell against its limit is given below.

| cell | corner | worst unseen error |
|---|---|---|
| sg13g2_dfrbp_1 | slow_1p08V_125C | 1.97 ps of 2.00 ps |
| sg13g2_dfrbpq_2 | slow_1p08V_125C | 9.53 ps of 10.42 ps |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | 2.74 ps of 2.80 ps |
| sg13g2_dlhq_1 | slow_1p08V_125C | 6.96 ps of 8.19 ps |
| sg13g2_dllrq_1 | slow_1p08V_125C | 7.25 ps of 8.01 ps |
| sg13g2_slgcp_1 | slow_1p08V_125C | 6.50 ps of 6.97 ps |
| sg13g2_dfrbp_1 | fast_1p32V_m40C | 4.27 ps of 4.46 ps |
| sg13g2_dfrbpq_2 | fast_1p32V_m40C | 3.23 ps of 3.49 ps |
| sg13g2_sdfbbp_1 | fast_1p32V_m40C | 2.84 ps of 3.03 ps |
| sg13g2_dlhq_1 | fast_1p32V_m40C | 1.81 ps of 2.00 ps |
| sg13g2_dllrq_1 | fast_1p32V_m40C | 1.75 ps of 2.00 ps |
| sg13g2_slgcp_1 | fast_1p32V_m40C | 3.11 ps of 3.47 ps |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 5.71 ps of 6.23 ps |
| sg13g2_dfrbpq_2 | typ_1p20V_25C | 10.74 ps of 11.30 ps |
| sg13g2_sdfbbp_1 | typ_1p20V_25C | 10.04 ps of 10.29 ps |
| sg13g2_dlhq_1 | typ_1p20V_25C | 6.67 ps of 6.78 ps |
| sg13g2_dllrq_1 | typ_1p20V_25C | 5.69 ps of 5.77 ps |
| sg13g2_slgcp_1 | typ_1p20V_25C | 5.12 ps of 5.76 ps |
| sg13g2_dfrbp_1 | slow_1p35V_125C | 1.63 ps of 2.00 ps |
| sg13g2_dfrbpq_2 | slow_1p35V_125C | 1.83 ps of 2.00 ps |
| sg13g2_sdfbbp_1 | slow_1p35V_125C | 9.27 ps of 9.54 ps |
| sg13g2_dlhq_1 | slow_1p35V_125C | 3.50 ps of 4.69 ps |
| sg13g2_dllrq_1 | slow_1p35V_125C | 5.37 ps of 5.74 ps |
| sg13g2_slgcp_1 | slow_1p35V_125C | 5.46 ps of 6.00 ps |
| sg13g2_dfrbp_1 | typ_1p50V_25C | 3.66 ps of 4.05 ps |
| sg13g2_dfrbpq_2 | typ_1p50V_25C | 5.20 ps of 6.36 ps |
| sg13g2_sdfbbp_1 | typ_1p50V_25C | 4.24 ps of 4.28 ps |
| sg13g2_dlhq_1 | typ_1p50V_25C | 2.43 ps of 3.60 ps |
| sg13g2_dllrq_1 | typ_1p50V_25C | 3.44 ps of 4.12 ps |
| sg13g2_slgcp_1 | typ_1p50V_25C | 3.00 ps of 3.29 ps |
| sg13g2_dfrbp_1 | fast_1p65V_m40C | 2.75 ps of 2.75 ps |
| sg13g2_dfrbpq_2 | fast_1p65V_m40C | 1.90 ps of 2.00 ps |
| sg13g2_sdfbbp_1 | fast_1p65V_m40C | 3.25 ps of 3.26 ps |
| sg13g2_dlhq_1 | fast_1p65V_m40C | 2.53 ps of 2.62 ps |
| sg13g2_dllrq_1 | fast_1p65V_m40C | 2.50 ps of 2.70 ps |
| sg13g2_slgcp_1 | fast_1p65V_m40C | 3.57 ps of 3.74 ps |

Checks left out of the library: sg13g2_sdfbbp_1 SET_B recovery_rising CLK: SET_B recovery_rising CLK rise_constraint at 0.656355, 2.46851: table 1.94 ps, direct 4.55 ps, 2.61 ps apart against 2.00 ps; SET_B recovery_rising CLK rise_constraint at 0.819683, 1.80742: table 41.95 ps, direct 44.69 ps, 2.74 ps apart against 2.23 ps; SET_B recovery_rising CLK rise_constraint at 0.866348, 2.46851: table 34.80 ps, direct 37.86 ps, 3.06 ps apart against 2.00 ps; SET_B recovery_rising CLK rise_constraint at 0.936345, 2.46851: table 46.76 ps, direct 50.23 ps, 3.47 ps apart against 2.51 ps.

## Internal power

Made by `cutoff-leakage-audit run` (cells sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1; corners typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C) on 2026-12-21, kit ihp-sg13g2 sg13g2_stdcell 0.1.4, ngspice 45.

The groups and the cost of the input pins' own runs are given below (output groups come from the delay runs; cached sessions count zero).

| cell | corner | output groups | input groups | transients | ngspice CPU |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | slow_1p08V_125C | 4 | 16 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | slow_1p08V_125C | 2 | 16 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | 8 | 208 | 0 | 0.0 s |
| sg13g2_dlhq_1 | slow_1p08V_125C | 2 | 4 | 0 | 0.0 s |
| sg13g2_dllrq_1 | slow_1p08V_125C | 3 | 11 | 0 | 0.0 s |
| sg13g2_slgcp_1 | slow_1p08V_125C | 1 | 16 | 0 | 0.0 s |
| sg13g2_dfrbp_1 | fast_1p32V_m40C | 4 | 16 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | fast_1p32V_m40C | 2 | 16 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | fast_1p32V_m40C | 8 | 208 | 0 | 0.0 s |
| sg13g2_dlhq_1 | fast_1p32V_m40C | 2 | 4 | 0 | 0.0 s |
| sg13g2_dllrq_1 | fast_1p32V_m40C | 3 | 11 | 0 | 0.0 s |
| sg13g2_slgcp_1 | fast_1p32V_m40C | 1 | 16 | 0 | 0.0 s |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 4 | 16 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | typ_1p20V_25C | 2 | 16 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | typ_1p20V_25C | 8 | 208 | 0 | 0.0 s |
| sg13g2_dlhq_1 | typ_1p20V_25C | 2 | 4 | 0 | 0.0 s |
| sg13g2_dllrq_1 | typ_1p20V_25C | 3 | 11 | 0 | 0.0 s |
| sg13g2_slgcp_1 | typ_1p20V_25C | 1 | 16 | 0 | 0.0 s |
| sg13g2_dfrbp_1 | slow_1p35V_125C | 4 | 16 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | slow_1p35V_125C | 2 | 16 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | slow_1p35V_125C | 8 | 208 | 0 | 0.0 s |
| sg13g2_dlhq_1 | slow_1p35V_125C | 2 | 4 | 0 | 0.0 s |
| sg13g2_dllrq_1 | slow_1p35V_125C | 3 | 11 | 0 | 0.0 s |
| sg13g2_slgcp_1 | slow_1p35V_125C | 1 | 16 | 0 | 0.0 s |
| sg13g2_dfrbp_1 | typ_1p50V_25C | 4 | 16 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | typ_1p50V_25C | 2 | 16 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | typ_1p50V_25C | 8 | 208 | 0 | 0.0 s |
| sg13g2_dlhq_1 | typ_1p50V_25C | 2 | 4 | 0 | 0.0 s |
| sg13g2_dllrq_1 | typ_1p50V_25C | 3 | 11 | 0 | 0.0 s |
| sg13g2_slgcp_1 | typ_1p50V_25C | 1 | 16 | 0 | 0.0 s |
| sg13g2_dfrbp_1 | fast_1p65V_m40C | 4 | 16 | 0 | 0.0 s |
| sg13g2_dfrbpq_2 | fast_1p65V_m40C | 2 | 16 | 0 | 0.0 s |
| sg13g2_sdfbbp_1 | fast_1p65V_m40C | 8 | 208 | 0 | 0.0 s |
| sg13g2_dlhq_1 | fast_1p65V_m40C | 2 | 4 | 0 | 0.0 s |
| sg13g2_dllrq_1 | fast_1p65V_m40C | 3 | 11 | 0 | 0.0 s |
| sg13g2_slgcp_1 | fast_1p65V_m40C | 1 | 16 | 0 | 0.0 s |

The second method is given below. At the edge or combinational arc and grid point where the written rise_power and fall_power differ most, every kept side state of the rising output is run again with a window four times as long; the written rise_power must lie within 5% of the mean of those runs. The fall_power's distance from the same mean shows what a swapped edge would give.

| cell | arc | slew, load | rise_power | fall_power | rise and fall differ | side states | long runs' mean | rise_power error | fall_power error | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK->Q rising_edge | 2.5074, 0.108 | 0.011681 | 0.012387 | 5.7% | 1 | 0.0117 | 0.16% | 5.87% | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge | 2.5074, 0.0648 | 0.0222 | 0.023316 | 4.8% | 1 | 0.022232 | 0.15% | 4.88% | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | 0.6408, 0.3 | 0.012094 | 0.011122 | 8.0% | 4 | 0.012158 | 0.52% | 8.52% | pass |
| sg13g2_dlhq_1 | D->Q combinational | 0.174, 0.0648 | 0.012223 | 0.015695 | 22.1% | 1 | 0.012296 | 0.59% | 27.64% | pass |
| sg13g2_dllrq_1 | D->Q combinational | 0.0966, 0.3 | 0.012428 | 0.015729 | 21.0% | 1 | 0.012536 | 0.86% | 25.48% | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational | 0.3294, 0.001 | 0.0086205 | 0.01517 | 43.2% | 3 | 0.0086505 | 0.35% | 75.37% | pass |
| sg13g2_dfrbp_1 | CLK->Q rising_edge | 0.0186, 0.3 | 0.016024 | 0.017831 | 10.1% | 1 | 0.016057 | 0.20% | 11.04% | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge | 0.3294, 0.108 | 0.028713 | 0.034911 | 17.8% | 1 | 0.028736 | 0.08% | 21.49% | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | 0.174, 0.3 | 0.018984 | 0.017258 | 9.1% | 4 | 0.019054 | 0.37% | 9.42% | pass |
| sg13g2_dlhq_1 | D->Q combinational | 0.174, 0.3 | 0.019142 | 0.025809 | 25.8% | 1 | 0.019205 | 0.33% | 34.39% | pass |
| sg13g2_dllrq_1 | D->Q combinational | 0.0186, 0.108 | 0.01847 | 0.025169 | 26.6% | 1 | 0.018506 | 0.19% | 36.01% | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational | 0.0966, 0.108 | 0.013168 | 0.025171 | 47.7% | 3 | 0.013188 | 0.16% | 90.86% | pass |
| sg13g2_dfrbp_1 | CLK->Q rising_edge | 0.0966, 0.3 | 0.0126 | 0.013829 | 8.9% | 1 | 0.012622 | 0.18% | 9.56% | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge | 0.6408, 0.108 | 0.024191 | 0.026998 | 10.4% | 1 | 0.024225 | 0.14% | 11.44% | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | 0.3294, 0.108 | 0.015081 | 0.013887 | 7.9% | 4 | 0.015121 | 0.27% | 8.16% | pass |
| sg13g2_dlhq_1 | D->Q combinational | 0.0966, 0.108 | 0.015296 | 0.020106 | 23.9% | 1 | 0.015389 | 0.60% | 30.66% | pass |
| sg13g2_dllrq_1 | D->Q combinational | 0.0966, 0.3 | 0.015418 | 0.02027 | 23.9% | 1 | 0.015475 | 0.37% | 30.98% | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational | 0.174, 0.001 | 0.010719 | 0.019292 | 44.4% | 3 | 0.010745 | 0.24% | 79.54% | pass |
| sg13g2_dfrbp_1 | CLK->Q rising_edge | 0.0966, 0.3 | 0.016226 | 0.017485 | 7.2% | 1 | 0.016262 | 0.23% | 7.52% | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge | 0.6408, 0.3 | 0.033237 | 0.035785 | 7.1% | 1 | 0.033286 | 0.15% | 7.51% | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | 0.3294, 0.108 | 0.019816 | 0.018128 | 8.5% | 4 | 0.019876 | 0.30% | 8.80% | pass |
| sg13g2_dlhq_1 | D->Q combinational | 0.3294, 0.3 | 0.020537 | 0.026663 | 23.0% | 1 | 0.020627 | 0.43% | 29.26% | pass |
| sg13g2_dllrq_1 | D->Q combinational | 0.0966, 0.108 | 0.019558 | 0.025399 | 23.0% | 1 | 0.019627 | 0.35% | 29.41% | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational | 0.174, 0.0648 | 0.014453 | 0.025757 | 43.9% | 3 | 0.014489 | 0.25% | 77.77% | pass |
| sg13g2_dfrbp_1 | CLK->Q rising_edge | 0.3294, 0.108 | 0.022862 | 0.025196 | 9.3% | 1 | 0.022891 | 0.13% | 10.07% | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge | 0.6408, 0.3 | 0.046807 | 0.053218 | 12.0% | 1 | 0.046867 | 0.13% | 13.55% | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | 0.174, 0.3 | 0.024805 | 0.02219 | 10.5% | 4 | 0.024891 | 0.35% | 10.85% | pass |
| sg13g2_dlhq_1 | D->Q combinational | 0.174, 0.3 | 0.025339 | 0.033647 | 24.7% | 1 | 0.025416 | 0.30% | 32.38% | pass |
| sg13g2_dllrq_1 | D->Q combinational | 0.0186, 0.108 | 0.023888 | 0.031895 | 25.1% | 1 | 0.023943 | 0.23% | 33.21% | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational | 0.0966, 0.108 | 0.016988 | 0.03269 | 48.0% | 3 | 0.017016 | 0.17% | 92.11% | pass |
| sg13g2_dfrbp_1 | CLK->Q rising_edge | 0.174, 0.3 | 0.02995 | 0.033755 | 11.3% | 1 | 0.02996 | 0.04% | 12.67% | pass |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge | 0.3294, 0.18 | 0.058457 | 0.065132 | 10.2% | 1 | 0.058509 | 0.09% | 11.32% | pass |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | 0.0966, 0.0648 | 0.03308 | 0.030225 | 8.6% | 4 | 0.03313 | 0.15% | 8.77% | pass |
| sg13g2_dlhq_1 | D->Q combinational | 0.3294, 0.108 | 0.038596 | 0.052861 | 27.0% | 1 | 0.038642 | 0.12% | 36.80% | pass |
| sg13g2_dllrq_1 | D->Q combinational | 0.3294, 0.108 | 0.038447 | 0.051176 | 24.9% | 1 | 0.038515 | 0.18% | 32.87% | pass |
| sg13g2_slgcp_1 | CLK->GCLK combinational | 0.0966, 0.039 | 0.02484 | 0.045268 | 45.1% | 3 | 0.024864 | 0.10% | 82.06% | pass |

Between the grid points, the event energy at every cell centre that the delay check ran is held against the table's interpolation within 5% or 0.1 fJ. The centre of each cell whose error is the largest share of its limit is given below; a miss is reported here and is not an accuracy gate of the specification.

| cell | table | centre (slew, load) | error against its limit |
|---|---|---|---|
| sg13g2_dfrbp_1 | CLK->Q rising_edge rise | 0.1353, 0.0864 | 0.481 fJ of 0.995 fJ |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge rise | 0.9519, 0.144 | 0.655 fJ of 0.975 fJ |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE fall | 0.40725, 0.24 | 0.441 fJ of 1.171 fJ |
| sg13g2_dlhq_1 | D->Q combinational rise | 0.2517, 0.24 | 0.402 fJ of 0.620 fJ |
| sg13g2_dllrq_1 | RESET_B->Q combinational_rise rise | 0.2517, 0.0864 | 0.142 fJ of 0.279 fJ |
| sg13g2_slgcp_1 | CLK->GCLK combinational fall | 0.1353, 0.144 | 0.236 fJ of 0.764 fJ |
| sg13g2_dfrbp_1 | CLK->Q rising_edge rise | 0.1353, 0.24 | 2.342 fJ of 1.729 fJ (miss) |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge rise | 0.4851, 0.24 | 3.086 fJ of 1.734 fJ (miss) |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE fall | 0.4851, 0.24 | 2.139 fJ of 2.027 fJ (miss) |
| sg13g2_dlhq_1 | GATE->Q rising_edge rise | 0.1353, 0.144 | 2.955 fJ of 1.177 fJ (miss) |
| sg13g2_dllrq_1 | RESET_B->Q combinational_rise rise | 0.1353, 0.144 | 0.707 fJ of 0.427 fJ (miss) |
| sg13g2_slgcp_1 | CLK->GCLK combinational rise | 0.1353, 0.144 | 1.740 fJ of 0.764 fJ (miss) |
| sg13g2_dfrbp_1 | CLK->Q rising_edge rise | 0.1353, 0.24 | 1.026 fJ of 1.264 fJ |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge rise | 0.1353, 0.24 | 1.635 fJ of 1.141 fJ (miss) |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE fall | 0.1353, 0.24 | 0.622 fJ of 1.375 fJ |
| sg13g2_dlhq_1 | D->Q combinational rise | 0.2517, 0.144 | 0.684 fJ of 0.775 fJ |
| sg13g2_dllrq_1 | RESET_B->Q combinational_rise rise | 0.1353, 0.0864 | 0.354 fJ of 0.340 fJ (miss) |
| sg13g2_slgcp_1 | CLK->GCLK combinational rise | 0.1353, 0.24 | 0.378 fJ of 0.556 fJ |
| sg13g2_dfrbp_1 | CLK->Q rising_edge rise | 0.2517, 0.24 | 1.291 fJ of 1.671 fJ |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge rise | 0.1353, 0.24 | 1.631 fJ of 1.470 fJ (miss) |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE rise | 0.2517, 0.24 | 1.654 fJ of 1.886 fJ |
| sg13g2_dlhq_1 | GATE->Q rising_edge rise | 0.1353, 0.0864 | 1.233 fJ of 1.187 fJ (miss) |
| sg13g2_dllrq_1 | RESET_B->Q combinational_rise rise | 0.1353, 0.24 | 0.543 fJ of 0.438 fJ (miss) |
| sg13g2_slgcp_1 | CLK->GCLK combinational fall | 0.2517, 0.24 | 0.729 fJ of 1.315 fJ |
| sg13g2_dfrbp_1 | CLK->Q rising_edge fall | 0.4851, 0.144 | 4.515 fJ of 2.454 fJ (miss) |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge rise | 0.2517, 0.0864 | 4.659 fJ of 1.838 fJ (miss) |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE fall | 0.1353, 0.24 | 3.334 fJ of 2.397 fJ (miss) |
| sg13g2_dlhq_1 | GATE->Q rising_edge rise | 0.1353, 0.144 | 2.989 fJ of 1.508 fJ (miss) |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge rise | 0.1353, 0.24 | 2.555 fJ of 2.004 fJ (miss) |
| sg13g2_slgcp_1 | CLK->GCLK combinational rise | 0.1353, 0.144 | 2.372 fJ of 1.010 fJ (miss) |
| sg13g2_dfrbp_1 | CLK->Q rising_edge rise | 0.4851, 0.144 | 5.157 fJ of 3.671 fJ (miss) |
| sg13g2_dfrbpq_2 | CLK->Q rising_edge rise | 0.4851, 0.0864 | 10.076 fJ of 3.272 fJ (miss) |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE fall | 0.2517, 0.24 | 5.876 fJ of 3.622 fJ (miss) |
| sg13g2_dlhq_1 | GATE->Q rising_edge rise | 0.1353, 0.24 | 4.616 fJ of 1.867 fJ (miss) |
| sg13g2_dllrq_1 | RESET_B->Q combinational_rise rise | 0.1353, 0.144 | 3.454 fJ of 0.892 fJ (miss) |
| sg13g2_slgcp_1 | CLK->GCLK combinational rise | 0.0576, 0.0519 | 2.686 fJ of 1.111 fJ (miss) |
