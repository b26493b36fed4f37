# Flicker fit of sg13_hv_nmos and sg13_hv_pmos

Written by `make flicker` (`pownoise flicker`) from the device tables that `make tables` writes to build/tables/. Edits are lost when it runs again.

## 1 Model

The gate-referred flicker PSD of each device follows equation 5.16 of "Ultra-low-noise readout circuits for magnetoresistive sensors", section 5.2.4,

    S_V,flicker = KF(gm/ID) * I_ds^AF / (C_ox * L^2 * f^EF * g_m^2)

in SI units (A, S, m, Hz, F/m2, V2/Hz), with

    KF(gm/ID) = KF * exp(s * u + c * u^2),   u = ln(gm/ID / 10 1/V)

so KF is its value at gm/ID = 10 1/V, and s and c are the slope and the curvature of ln KF in ln gm/ID. Equation 5.16 with a fixed KF is a straight line in ln I_ds and ln g_m, while the models' flicker bows against it, so that a fixed KF fitted per length misses by up to 2.8 dB between gm/ID 3 and 25 1/V (section 4). C_ox is the typical value of each device, 4.650 fF/um2 (sg13_hv_nmos) and 4.972 fF/um2 (sg13_hv_pmos), from the oxide thickness of the kit's model cards. The corners scale the oxide thickness by 0.96 to 1.04, and the fit at each corner takes that into KF.

At one length and width the bias sets I_ds and gm/ID together, so AF and the slope s share the fit's dependence on the bias, and AF comes out near 2. AF is then no physical exponent of its own. Below 3 and above 25 1/V, KF(gm/ID) holds its value at the nearer edge.

The coefficients hold for devices of the tables' width, W = 10 um. A device of another width W is taken at the current and g_m it would have at 10 um, and its PSD is divided by W / 10 um, so the PSD is multiplied by (10 um / W)^(AF - 1). Flicker then falls with the gate area at a fixed current density, as in the kit's models, whatever AF is.

## 2 Fit

KF, s, c, AF and EF are fitted by least squares to the logarithm of the flicker part of the .noise tables, which is the gate-referred PSD less its white part. The tables hold 120 bias points for sg13_hv_nmos at tt, at lengths of 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um (sg13_hv_nmos) and 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um (sg13_hv_pmos), at V_SB = 0 V (sg13_hv_nmos) and V_SB = 0, 0.4, 0.8, 1.2 V (sg13_hv_pmos), from 1 Hz to 10 MHz. The fit takes the bias points at V_SB = 0 whose gm/ID lies from 3 to 25 1/V, which covers the strong-inversion mirror as well as the input pair and the tail. Each bias point lends the fit its frequencies from the lowest up to the first at which the flicker part is less than 10 times the white part, so an error of half the white part moves a fitted point by at most 0.2 dB. Higher frequencies are not used, even where the PSD rises again. Every bias point weighs the same in the fit, however many frequencies it lends, so the points in weak inversion, whose flicker meets the white part at lower frequencies, are not outweighed by those in strong inversion.

The fit is made at each of the five MOS corners (tt, ss, ff, sf, fs), at the corner's temperature, so the noise model has coefficients of its own at every locked corner.

One set is fitted per length, at every length except 2 um. Between fitted lengths, ln KF, s, c, AF and EF are interpolated linearly in ln L, and outside them the set of the nearest length holds. One set over every length is fitted as well, and section 4 gives its worst residual to show what the sets per length gain. The bias points at 2 um take no part in any fit and are compared with it, and so are the bias points above V_SB = 0. A fit is accepted when no fitted point, no point at 2 um and no point above V_SB = 0 lies more than 1 dB off, and when every bias point in the span lends the fit at least one frequency.

## 3 Coefficients

The following table gives the coefficients of each device and corner, one row per fitted length.

| Device | Corner | L (um) | KF at 10 1/V | s | c | AF | EF |
|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 0.45 | 5.548e-24 | +1.733 | +0.005 | 1.9596 | 1.0000 |
| sg13_hv_nmos | tt | 0.6 | 7.019e-24 | +1.736 | -0.022 | 1.9530 | 1.0000 |
| sg13_hv_nmos | tt | 0.8 | 7.804e-24 | +1.691 | -0.045 | 1.9351 | 1.0000 |
| sg13_hv_nmos | tt | 1 | 9.016e-24 | +1.655 | -0.042 | 1.9275 | 1.0000 |
| sg13_hv_nmos | tt | 1.4 | 1.416e-23 | +1.677 | -0.024 | 1.9379 | 1.0000 |
| sg13_hv_nmos | tt | 2.8 | 4.223e-23 | +1.785 | +0.011 | 1.9715 | 1.0000 |
| sg13_hv_nmos | tt | 4 | 7.11e-23 | +1.831 | +0.023 | 1.9843 | 1.0000 |
| sg13_hv_nmos | tt | 5.6 | 1.126e-22 | +1.865 | +0.030 | 1.9935 | 1.0000 |
| sg13_hv_nmos | tt | 8 | 1.777e-22 | +1.892 | +0.036 | 2.0006 | 1.0000 |
| sg13_hv_nmos | ss | 0.45 | 7.058e-24 | +1.704 | -0.010 | 1.9575 | 1.0000 |
| sg13_hv_nmos | ss | 0.6 | 8.071e-24 | +1.671 | -0.036 | 1.9418 | 1.0000 |
| sg13_hv_nmos | ss | 0.8 | 9.925e-24 | +1.650 | -0.049 | 1.9340 | 1.0000 |
| sg13_hv_nmos | ss | 1 | 1.266e-23 | +1.642 | -0.039 | 1.9356 | 1.0000 |
| sg13_hv_nmos | ss | 1.4 | 1.972e-23 | +1.666 | -0.018 | 1.9448 | 1.0000 |
| sg13_hv_nmos | ss | 2.8 | 5.107e-23 | +1.743 | +0.012 | 1.9659 | 1.0000 |
| sg13_hv_nmos | ss | 4 | 8.102e-23 | +1.775 | +0.021 | 1.9739 | 1.0000 |
| sg13_hv_nmos | ss | 5.6 | 1.225e-22 | +1.799 | +0.027 | 1.9797 | 1.0000 |
| sg13_hv_nmos | ss | 8 | 1.862e-22 | +1.818 | +0.031 | 1.9842 | 1.0000 |
| sg13_hv_nmos | ff | 0.45 | 1.289e-22 | +2.687 | +0.198 | 2.3257 | 1.0000 |
| sg13_hv_nmos | ff | 0.6 | 4.537e-24 | +1.761 | -0.020 | 1.9453 | 1.0000 |
| sg13_hv_nmos | ff | 0.8 | 7.9e-24 | +1.835 | -0.036 | 1.9698 | 1.0000 |
| sg13_hv_nmos | ff | 1 | 4.58e-23 | +2.195 | -0.002 | 2.1110 | 1.0000 |
| sg13_hv_nmos | ff | 1.4 | 1.635e-22 | +2.398 | +0.022 | 2.1883 | 1.0000 |
| sg13_hv_nmos | ff | 2.8 | 8.514e-22 | +2.597 | +0.061 | 2.2532 | 1.0000 |
| sg13_hv_nmos | ff | 4 | 1.48e-21 | +2.631 | +0.072 | 2.2602 | 1.0000 |
| sg13_hv_nmos | ff | 5.6 | 2.288e-21 | +2.643 | +0.079 | 2.2601 | 1.0000 |
| sg13_hv_nmos | ff | 8 | 3.436e-21 | +2.641 | +0.084 | 2.2560 | 1.0000 |
| sg13_hv_nmos | sf | 0.45 | 5.705e-24 | +1.730 | +0.003 | 1.9585 | 1.0000 |
| sg13_hv_nmos | sf | 0.6 | 7.187e-24 | +1.732 | -0.024 | 1.9515 | 1.0000 |
| sg13_hv_nmos | sf | 0.8 | 7.982e-24 | +1.687 | -0.047 | 1.9337 | 1.0000 |
| sg13_hv_nmos | sf | 1 | 9.252e-24 | +1.652 | -0.044 | 1.9264 | 1.0000 |
| sg13_hv_nmos | sf | 1.4 | 1.453e-23 | +1.674 | -0.025 | 1.9368 | 1.0000 |
| sg13_hv_nmos | sf | 2.8 | 4.318e-23 | +1.781 | +0.010 | 1.9702 | 1.0000 |
| sg13_hv_nmos | sf | 4 | 7.262e-23 | +1.827 | +0.021 | 1.9829 | 1.0000 |
| sg13_hv_nmos | sf | 5.6 | 1.149e-22 | +1.861 | +0.029 | 1.9920 | 1.0000 |
| sg13_hv_nmos | sf | 8 | 1.813e-22 | +1.888 | +0.034 | 1.9991 | 1.0000 |
| sg13_hv_nmos | fs | 0.45 | 5.366e-24 | +1.733 | +0.007 | 1.9602 | 1.0000 |
| sg13_hv_nmos | fs | 0.6 | 6.835e-24 | +1.738 | -0.020 | 1.9542 | 1.0000 |
| sg13_hv_nmos | fs | 0.8 | 7.617e-24 | +1.694 | -0.043 | 1.9364 | 1.0000 |
| sg13_hv_nmos | fs | 1 | 8.775e-24 | +1.657 | -0.041 | 1.9285 | 1.0000 |
| sg13_hv_nmos | fs | 1.4 | 1.377e-23 | +1.679 | -0.023 | 1.9388 | 1.0000 |
| sg13_hv_nmos | fs | 2.8 | 4.119e-23 | +1.788 | +0.013 | 1.9727 | 1.0000 |
| sg13_hv_nmos | fs | 4 | 6.942e-23 | +1.834 | +0.024 | 1.9856 | 1.0000 |
| sg13_hv_nmos | fs | 5.6 | 1.099e-22 | +1.868 | +0.032 | 1.9948 | 1.0000 |
| sg13_hv_nmos | fs | 8 | 1.738e-22 | +1.896 | +0.038 | 2.0020 | 1.0000 |
| sg13_hv_pmos | tt | 0.4 | 2.448e-23 | +1.275 | +0.165 | 2.0076 | 1.1520 |
| sg13_hv_pmos | tt | 0.6 | 2.922e-23 | +1.239 | +0.155 | 2.0032 | 1.1520 |
| sg13_hv_pmos | tt | 0.8 | 3.591e-23 | +1.230 | +0.154 | 2.0031 | 1.1520 |
| sg13_hv_pmos | tt | 1 | 4.288e-23 | +1.227 | +0.153 | 2.0031 | 1.1520 |
| sg13_hv_pmos | tt | 1.4 | 5.704e-23 | +1.226 | +0.152 | 2.0031 | 1.1520 |
| sg13_hv_pmos | tt | 2.8 | 1.073e-22 | +1.227 | +0.150 | 2.0031 | 1.1520 |
| sg13_hv_pmos | tt | 4 | 1.506e-22 | +1.228 | +0.150 | 2.0031 | 1.1520 |
| sg13_hv_pmos | tt | 5.6 | 2.085e-22 | +1.228 | +0.150 | 2.0032 | 1.1520 |
| sg13_hv_pmos | tt | 8 | 2.955e-22 | +1.229 | +0.150 | 2.0032 | 1.1520 |
| sg13_hv_pmos | ss | 0.4 | 2.945e-23 | +1.253 | +0.164 | 2.0073 | 1.1520 |
| sg13_hv_pmos | ss | 0.6 | 3.509e-23 | +1.218 | +0.152 | 2.0036 | 1.1520 |
| sg13_hv_pmos | ss | 0.8 | 4.316e-23 | +1.211 | +0.150 | 2.0037 | 1.1520 |
| sg13_hv_pmos | ss | 1 | 5.159e-23 | +1.209 | +0.149 | 2.0039 | 1.1520 |
| sg13_hv_pmos | ss | 1.4 | 6.867e-23 | +1.208 | +0.148 | 2.0040 | 1.1520 |
| sg13_hv_pmos | ss | 2.8 | 1.292e-22 | +1.209 | +0.146 | 2.0041 | 1.1520 |
| sg13_hv_pmos | ss | 4 | 1.814e-22 | +1.210 | +0.145 | 2.0041 | 1.1520 |
| sg13_hv_pmos | ss | 5.6 | 2.512e-22 | +1.211 | +0.145 | 2.0041 | 1.1520 |
| sg13_hv_pmos | ss | 8 | 3.563e-22 | +1.212 | +0.145 | 2.0041 | 1.1520 |
| sg13_hv_pmos | ff | 0.4 | 5.712e-23 | +1.566 | +0.205 | 2.1083 | 1.1520 |
| sg13_hv_pmos | ff | 0.6 | 4.816e-23 | +1.436 | +0.186 | 2.0692 | 1.1520 |
| sg13_hv_pmos | ff | 0.8 | 5.714e-23 | +1.411 | +0.184 | 2.0641 | 1.1520 |
| sg13_hv_pmos | ff | 1 | 6.889e-23 | +1.405 | +0.183 | 2.0636 | 1.1520 |
| sg13_hv_pmos | ff | 1.4 | 9.338e-23 | +1.402 | +0.182 | 2.0632 | 1.1520 |
| sg13_hv_pmos | ff | 2.8 | 1.836e-22 | +1.402 | +0.181 | 2.0632 | 1.1520 |
| sg13_hv_pmos | ff | 4 | 2.645e-22 | +1.404 | +0.181 | 2.0635 | 1.1520 |
| sg13_hv_pmos | ff | 5.6 | 3.757e-22 | +1.405 | +0.181 | 2.0639 | 1.1520 |
| sg13_hv_pmos | ff | 8 | 5.469e-22 | +1.407 | +0.181 | 2.0643 | 1.1520 |
| sg13_hv_pmos | sf | 0.4 | 2.375e-23 | +1.267 | +0.164 | 2.0077 | 1.1520 |
| sg13_hv_pmos | sf | 0.6 | 2.843e-23 | +1.232 | +0.155 | 2.0034 | 1.1520 |
| sg13_hv_pmos | sf | 0.8 | 3.498e-23 | +1.223 | +0.154 | 2.0034 | 1.1520 |
| sg13_hv_pmos | sf | 1 | 4.181e-23 | +1.220 | +0.153 | 2.0035 | 1.1520 |
| sg13_hv_pmos | sf | 1.4 | 5.566e-23 | +1.219 | +0.152 | 2.0035 | 1.1520 |
| sg13_hv_pmos | sf | 2.8 | 1.048e-22 | +1.220 | +0.151 | 2.0036 | 1.1520 |
| sg13_hv_pmos | sf | 4 | 1.472e-22 | +1.220 | +0.151 | 2.0036 | 1.1520 |
| sg13_hv_pmos | sf | 5.6 | 2.038e-22 | +1.221 | +0.151 | 2.0037 | 1.1520 |
| sg13_hv_pmos | sf | 8 | 2.889e-22 | +1.222 | +0.151 | 2.0037 | 1.1520 |
| sg13_hv_pmos | fs | 0.4 | 2.522e-23 | +1.282 | +0.166 | 2.0075 | 1.1520 |
| sg13_hv_pmos | fs | 0.6 | 3.002e-23 | +1.246 | +0.156 | 2.0030 | 1.1520 |
| sg13_hv_pmos | fs | 0.8 | 3.685e-23 | +1.237 | +0.154 | 2.0027 | 1.1520 |
| sg13_hv_pmos | fs | 1 | 4.394e-23 | +1.234 | +0.153 | 2.0027 | 1.1520 |
| sg13_hv_pmos | fs | 1.4 | 6.623e-23 | +1.262 | +0.159 | 2.0125 | 1.1520 |
| sg13_hv_pmos | fs | 2.8 | 1.254e-22 | +1.263 | +0.157 | 2.0125 | 1.1520 |
| sg13_hv_pmos | fs | 4 | 1.767e-22 | +1.264 | +0.157 | 2.0126 | 1.1520 |
| sg13_hv_pmos | fs | 5.6 | 2.455e-22 | +1.265 | +0.157 | 2.0126 | 1.1520 |
| sg13_hv_pmos | fs | 8 | 3.494e-22 | +1.266 | +0.156 | 2.0127 | 1.1520 |

Over every corner and length, sg13_hv_nmos has AF from 1.93 to 2.33 and EF from 1.000 to 1.000, and sg13_hv_pmos has AF from 2.00 to 2.11 and EF from 1.152 to 1.152.

## 4 Residuals

The following table gives, for each device and corner, the points the fit used, the bias points that lend it no frequency, the worst residual of one set over every length, that of a fixed KF per length, the worst residual of the sets per length, the worst error at 2 um and the worst error above V_SB = 0. Residuals are the fit over the .noise flicker part in dB, each with the bias point and frequency where it lies.

| Device | Corner | Points | Bias points unused | One set (dB) | Fixed KF (dB) | Worst residual (dB) | At | Error at 2 um (dB) | At | Error above V_SB = 0 (dB) | At | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 4478 | 0 | -1.29 | +1.65 | -0.04 | L = 0.6 um, 419 uA, 1 Hz | +0.05 | 0.751 uA, 1 Hz |  |  | pass |
| sg13_hv_nmos | ss | 3997 | 0 | +3.30 | +2.77 | +0.03 | L = 0.6 um, 180 uA, 1 Hz | +0.02 | 0.675 uA, 2 kHz |  |  | pass |
| sg13_hv_nmos | ff | 4663 | 0 | -1.00 | +1.04 | -0.11 | L = 0.6 um, 601 uA, 1 Hz | +0.07 | 1.36 uA, 1 Hz |  |  | pass |
| sg13_hv_nmos | sf | 4480 | 0 | +1.32 | +1.65 | -0.04 | L = 0.6 um, 404 uA, 1 Hz | +0.05 | 0.727 uA, 1 Hz |  |  | pass |
| sg13_hv_nmos | fs | 4475 | 0 | -1.27 | +1.64 | -0.04 | L = 0.6 um, 434 uA, 1 Hz | +0.05 | 0.776 uA, 1 Hz |  |  | pass |
| sg13_hv_pmos | tt | 3524 | 0 | +4.69 | +2.33 | -0.02 | L = 0.4 um, 172 uA, 1 Hz | +0.04 | 10.5 uA, 5.01 kHz | -0.24 | L = 2.8 um, 0.0466 uA, 1 Hz | pass |
| sg13_hv_pmos | ss | 2962 | 0 | +3.19 | +1.50 | +0.01 | L = 0.4 um, 78.5 uA, 1 Hz | +0.03 | 12.6 uA, 6.31 kHz | -0.31 | L = 4 um, 0.0124 uA, 1 Hz | pass |
| sg13_hv_pmos | ff | 3820 | 0 | -0.77 | +0.37 | -0.02 | L = 0.4 um, 223 uA, 398 kHz | +0.04 | 0.48 uA, 501 Hz | -0.23 | L = 0.4 um, 15.6 uA, 50.1 kHz | pass |
| sg13_hv_pmos | sf | 3535 | 0 | +4.11 | +2.09 | -0.02 | L = 0.4 um, 179 uA, 316 kHz | +0.04 | 10.8 uA, 5.01 kHz | -0.24 | L = 2.8 um, 0.049 uA, 1 Hz | pass |
| sg13_hv_pmos | fs | 3473 | 0 | +7.53 | +2.55 | -0.02 | L = 0.4 um, 165 uA, 1 Hz | +0.03 | 0.183 uA, 251 Hz | -0.24 | L = 2.8 um, 0.0442 uA, 1 Hz | pass |

The worst residual of the fits is -0.11 dB (sg13_hv_nmos at ff, L = 0.6 um, 601 uA, 1 Hz), and the worst error at 2 um is +0.07 dB (sg13_hv_nmos at ff, 1.36 uA, 1 Hz). Above V_SB = 0 the worst error is -0.31 dB (sg13_hv_pmos at ss, L = 4 um, 0.0124 uA, 1 Hz).

Every fit is within 1 dB.

The following table gives the worst residual of the fit at each gm/ID of the tables, rounded to 0.5 1/V, over every length including the held-out one, one row at V_SB = 0 and one over the higher V_SB where the tables have them.

| Device | Corner | V_SB | 3 | 4 | 5 | 6 | 7.5 | 10 | 12.5 | 15 | 17.5 | 20 | 22.5 | 25 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 0 | -0.04 | +0.04 | +0.04 | +0.03 | -0.01 | -0.04 | -0.03 | +0.01 | +0.04 | +0.05 | +0.04 | -0.02 |
| sg13_hv_nmos | ss | 0 | -0.02 | +0.03 | +0.02 | +0.01 | -0.02 | -0.02 | +0.01 | +0.02 | +0.02 | -0.01 | +0.02 |  |
| sg13_hv_nmos | ff | 0 | -0.11 | +0.06 | +0.09 | +0.07 | +0.03 | -0.05 | -0.07 | -0.06 | +0.05 | +0.07 | +0.07 | +0.06 |
| sg13_hv_nmos | sf | 0 | -0.04 | +0.04 | +0.04 | +0.03 | -0.01 | -0.04 | -0.03 | +0.02 | +0.04 | +0.05 | +0.04 | -0.02 |
| sg13_hv_nmos | fs | 0 | -0.04 | +0.04 | +0.04 | +0.03 | +0.02 | -0.04 | -0.03 | +0.01 | +0.04 | +0.05 | +0.04 | -0.02 |
| sg13_hv_pmos | tt | 0 | -0.02 | +0.03 | +0.04 | +0.03 | +0.02 | -0.02 | -0.02 | +0.02 | +0.03 | +0.03 | +0.03 | +0.02 |
| sg13_hv_pmos | ss | 0 | +0.02 | +0.03 | +0.03 | +0.03 | +0.02 | +0.02 | +0.02 | +0.03 | +0.03 | +0.02 |  |  |
| sg13_hv_pmos | ff | 0 | -0.02 | +0.03 | +0.03 | +0.03 | +0.02 | -0.02 | -0.02 | +0.02 | +0.03 | +0.04 | +0.03 | +0.01 |
| sg13_hv_pmos | sf | 0 | -0.02 | +0.03 | +0.04 | +0.03 | +0.02 | -0.02 | -0.02 | +0.02 | +0.03 | +0.03 | +0.03 | +0.02 |
| sg13_hv_pmos | fs | 0 | -0.02 | +0.03 | +0.03 | +0.03 | +0.02 | -0.02 | -0.02 | +0.03 | +0.03 | +0.03 | +0.02 | -0.01 |
| sg13_hv_pmos | tt | above 0 | -0.10 | -0.11 | -0.13 | -0.15 | -0.19 | -0.22 | -0.23 | -0.22 | -0.22 | -0.22 | -0.22 | -0.24 |
| sg13_hv_pmos | ss | above 0 | -0.09 | -0.11 | -0.14 | -0.17 | -0.20 | -0.23 | -0.23 | -0.24 | -0.26 | -0.28 | -0.31 |  |
| sg13_hv_pmos | ff | above 0 | -0.16 | -0.16 | -0.17 | -0.19 | -0.22 | -0.23 | -0.22 | -0.19 | -0.18 | -0.17 | -0.17 | -0.18 |
| sg13_hv_pmos | sf | above 0 | -0.10 | -0.11 | -0.13 | -0.15 | -0.19 | -0.22 | -0.23 | -0.22 | -0.22 | -0.22 | -0.22 | -0.24 |
| sg13_hv_pmos | fs | above 0 | -0.11 | -0.11 | -0.13 | -0.15 | -0.19 | -0.22 | -0.23 | -0.22 | -0.22 | -0.22 | -0.22 | -0.24 |

## 5 Figures

Each figure shows one device at tt and V_SB = 0. The left plot gives the .noise flicker part (markers) at the frequencies the fit used and the fit (lines) for the lowest and highest current of three lengths, the held-out length dashed. The right plot gives both at 100 Hz over the drain current for every length, with markers only where that frequency is used. `make flicker` writes them, and the same plots at every corner to build/plots/.

![sg13_hv_nmos at tt](figures/flicker_sg13_hv_nmos.png)

![sg13_hv_pmos at tt](figures/flicker_sg13_hv_pmos.png)
