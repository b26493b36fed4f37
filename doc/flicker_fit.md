# Flicker fit of sg13_hv_nmos and sg13_hv_pmos

Written by `make flicker` (`pownoise flicker`) from the device tables that `make tables` writes to build/tables/. Edits are lost when it runs again.

## 1 Model

The gate-referred flicker PSD of each device follows equation 5.16 of "Ultra-low-noise readout circuits for magnetoresistive sensors", section 5.2.4,

    S_V,flicker = KF(gm/ID) * I_ds^AF / (C_ox * L^2 * f^EF * g_m^2)

in SI units (A, S, m, Hz, F/m2, V2/Hz), with

    KF(gm/ID) = KF * exp(s * u + c * u^2),   u = ln(gm/ID / 10 1/V)

so KF is its value at gm/ID = 10 1/V, and s and c are the slope and the curvature of ln KF in ln gm/ID. Equation 5.16 with a fixed KF is a straight line in ln I_ds and ln g_m, while the models' flicker bows against it, so that a fixed KF fitted per length misses by up to 3.4 dB between gm/ID 2.5 and 35 1/V (section 4). C_ox is the typical value of each device, 4.650 fF/um2 (sg13_hv_nmos) and 4.972 fF/um2 (sg13_hv_pmos), from the oxide thickness of the kit's model cards. The corners scale the oxide thickness by 0.96 to 1.04, and the fit at each corner takes that into KF.

At one length and width the bias sets I_ds and gm/ID together, so AF and the slope s share the fit's dependence on the bias, and AF comes out near 2. AF is then no physical exponent of its own. Below 2.5 and above 35 1/V the quadratic is carried on, where the noise model flags a device as outside the fit's span.

The coefficients hold for devices of the tables' width, W = 10 um. A device of another width W is taken at the current and g_m it would have at 10 um, and its PSD is divided by W / 10 um, so the PSD is multiplied by (10 um / W)^(AF - 1). Flicker then falls with the gate area at a fixed current density, as in the kit's models, whatever AF is.

## 2 Fit

KF, s, c, AF and EF are fitted by least squares to the logarithm of the flicker part of the .noise tables, which is the gate-referred PSD less its white part. The tables hold 584 bias points for sg13_hv_nmos at tt, at lengths of 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um (sg13_hv_nmos) and 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um (sg13_hv_pmos), at V_SB = 0, 0.4, 0.8, 1.2 V (sg13_hv_nmos) and V_SB = 0, 0.4, 0.8, 1.2 V (sg13_hv_pmos), from 1 Hz to 10 MHz. The fit takes the bias points at V_SB = 0 whose gm/ID lies from 2.5 to 35 1/V, from a mirror in strong inversion to a pair in weak inversion, as far as the noise points of each corner reach. Each bias point lends the fit its frequencies from the lowest up to the first at which the flicker part is less than 10 times the white part, so an error of half the white part moves a fitted point by at most 0.2 dB. Higher frequencies are not used, even where the PSD rises again. Every bias point weighs the same in the fit, however many frequencies it lends, so the points in weak inversion, whose flicker meets the white part at lower frequencies, are not outweighed by those in strong inversion.

The fit is made at each of the five MOS corners (tt, ss, ff, sf, fs), at the corner's temperature, so the noise model has coefficients of its own at every locked corner.

One set is fitted per length, at every length except 2 um. Between fitted lengths, ln KF, s, c, AF and EF are interpolated linearly in ln L, and outside them the set of the nearest length holds. One set over every length is fitted as well, and section 4 gives its worst residual to show what the sets per length gain. The bias points at 2 um take no part in any fit and are compared with it, and so are the bias points above V_SB = 0. A fit is accepted when no fitted point, no point at 2 um and no point above V_SB = 0 lies more than 1 dB off, and when every bias point in the span lends the fit at least one frequency.

## 3 Coefficients

The following table gives the coefficients of each device and corner, one row per fitted length.

| Device | Corner | L (um) | KF at 10 1/V | s | c | AF | EF |
|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 0.45 | 5.829e-24 | +1.747 | +0.019 | 1.9649 | 1.0000 |
| sg13_hv_nmos | tt | 0.6 | 6.921e-24 | +1.732 | -0.009 | 1.9521 | 1.0000 |
| sg13_hv_nmos | tt | 0.8 | 8.159e-24 | +1.702 | -0.029 | 1.9397 | 1.0000 |
| sg13_hv_nmos | tt | 1 | 9.662e-24 | +1.673 | -0.030 | 1.9340 | 1.0000 |
| sg13_hv_nmos | tt | 1.4 | 1.449e-23 | +1.683 | -0.017 | 1.9400 | 1.0000 |
| sg13_hv_nmos | tt | 2.8 | 3.893e-23 | +1.765 | +0.014 | 1.9651 | 1.0000 |
| sg13_hv_nmos | tt | 4 | 6.349e-23 | +1.804 | +0.025 | 1.9756 | 1.0000 |
| sg13_hv_nmos | tt | 5.6 | 9.818e-23 | +1.833 | +0.033 | 1.9832 | 1.0000 |
| sg13_hv_nmos | tt | 8 | 1.521e-22 | +1.857 | +0.038 | 1.9892 | 1.0000 |
| sg13_hv_nmos | ss | 0.45 | 7.392e-24 | +1.720 | +0.001 | 1.9622 | 1.0000 |
| sg13_hv_nmos | ss | 0.6 | 8.822e-24 | +1.699 | -0.020 | 1.9503 | 1.0000 |
| sg13_hv_nmos | ss | 0.8 | 1.079e-23 | +1.675 | -0.034 | 1.9418 | 1.0000 |
| sg13_hv_nmos | ss | 1 | 1.324e-23 | +1.656 | -0.030 | 1.9396 | 1.0000 |
| sg13_hv_nmos | ss | 1.4 | 2.017e-23 | +1.673 | -0.013 | 1.9468 | 1.0000 |
| sg13_hv_nmos | ss | 2.8 | 5.247e-23 | +1.750 | +0.019 | 1.9681 | 1.0000 |
| sg13_hv_nmos | ss | 4 | 8.364e-23 | +1.784 | +0.029 | 1.9765 | 1.0000 |
| sg13_hv_nmos | ss | 5.6 | 1.268e-22 | +1.809 | +0.035 | 1.9824 | 1.0000 |
| sg13_hv_nmos | ss | 8 | 1.932e-22 | +1.829 | +0.040 | 1.9870 | 1.0000 |
| sg13_hv_nmos | ff | 0.45 | 4.183e-24 | +1.777 | +0.035 | 1.9684 | 1.0000 |
| sg13_hv_nmos | ff | 0.6 | 5.476e-24 | +1.799 | +0.001 | 1.9646 | 1.0000 |
| sg13_hv_nmos | ff | 0.8 | 5.933e-24 | +1.753 | -0.029 | 1.9429 | 1.0000 |
| sg13_hv_nmos | ff | 1 | 6.491e-24 | +1.703 | -0.036 | 1.9290 | 1.0000 |
| sg13_hv_nmos | ff | 1.4 | 9.458e-24 | +1.704 | -0.028 | 1.9325 | 1.0000 |
| sg13_hv_nmos | ff | 2.8 | 2.77e-23 | +1.804 | +0.003 | 1.9660 | 1.0000 |
| sg13_hv_nmos | ff | 4 | 4.785e-23 | +1.855 | +0.015 | 1.9815 | 1.0000 |
| sg13_hv_nmos | ff | 5.6 | 7.743e-23 | +1.894 | +0.024 | 1.9928 | 1.0000 |
| sg13_hv_nmos | ff | 8 | 1.252e-22 | +1.927 | +0.031 | 2.0020 | 1.0000 |
| sg13_hv_nmos | sf | 0.45 | 6.034e-24 | +1.746 | +0.017 | 1.9644 | 1.0000 |
| sg13_hv_nmos | sf | 0.6 | 7.16e-24 | +1.732 | -0.010 | 1.9516 | 1.0000 |
| sg13_hv_nmos | sf | 0.8 | 8.448e-24 | +1.702 | -0.030 | 1.9394 | 1.0000 |
| sg13_hv_nmos | sf | 1 | 1.005e-23 | +1.674 | -0.031 | 1.9342 | 1.0000 |
| sg13_hv_nmos | sf | 1.4 | 1.513e-23 | +1.684 | -0.018 | 1.9405 | 1.0000 |
| sg13_hv_nmos | sf | 2.8 | 4.058e-23 | +1.766 | +0.014 | 1.9653 | 1.0000 |
| sg13_hv_nmos | sf | 4 | 6.602e-23 | +1.804 | +0.025 | 1.9756 | 1.0000 |
| sg13_hv_nmos | sf | 5.6 | 1.019e-22 | +1.833 | +0.032 | 1.9830 | 1.0000 |
| sg13_hv_nmos | sf | 8 | 1.575e-22 | +1.856 | +0.037 | 1.9888 | 1.0000 |
| sg13_hv_nmos | fs | 0.45 | 5.619e-24 | +1.747 | +0.021 | 1.9651 | 1.0000 |
| sg13_hv_nmos | fs | 0.6 | 6.688e-24 | +1.733 | -0.007 | 1.9525 | 1.0000 |
| sg13_hv_nmos | fs | 0.8 | 7.88e-24 | +1.703 | -0.027 | 1.9400 | 1.0000 |
| sg13_hv_nmos | fs | 1 | 9.285e-24 | +1.672 | -0.029 | 1.9339 | 1.0000 |
| sg13_hv_nmos | fs | 1.4 | 1.388e-23 | +1.681 | -0.016 | 1.9397 | 1.0000 |
| sg13_hv_nmos | fs | 2.8 | 3.734e-23 | +1.764 | +0.015 | 1.9649 | 1.0000 |
| sg13_hv_nmos | fs | 4 | 6.101e-23 | +1.804 | +0.026 | 1.9756 | 1.0000 |
| sg13_hv_nmos | fs | 5.6 | 9.454e-23 | +1.833 | +0.034 | 1.9834 | 1.0000 |
| sg13_hv_nmos | fs | 8 | 1.468e-22 | +1.857 | +0.039 | 1.9895 | 1.0000 |
| sg13_hv_pmos | tt | 0.4 | 2.55e-23 | +1.286 | +0.173 | 2.0113 | 1.1520 |
| sg13_hv_pmos | tt | 0.6 | 2.97e-23 | +1.244 | +0.160 | 2.0047 | 1.1520 |
| sg13_hv_pmos | tt | 0.8 | 3.633e-23 | +1.233 | +0.158 | 2.0041 | 1.1520 |
| sg13_hv_pmos | tt | 1 | 4.336e-23 | +1.230 | +0.157 | 2.0041 | 1.1520 |
| sg13_hv_pmos | tt | 1.4 | 5.77e-23 | +1.229 | +0.156 | 2.0041 | 1.1520 |
| sg13_hv_pmos | tt | 2.8 | 1.087e-22 | +1.230 | +0.155 | 2.0042 | 1.1520 |
| sg13_hv_pmos | tt | 4 | 1.526e-22 | +1.231 | +0.155 | 2.0042 | 1.1520 |
| sg13_hv_pmos | tt | 5.6 | 2.115e-22 | +1.232 | +0.154 | 2.0043 | 1.1520 |
| sg13_hv_pmos | tt | 8 | 3e-22 | +1.232 | +0.154 | 2.0043 | 1.1520 |
| sg13_hv_pmos | ss | 0.4 | 3.076e-23 | +1.267 | +0.172 | 2.0111 | 1.1520 |
| sg13_hv_pmos | ss | 0.6 | 3.572e-23 | +1.224 | +0.156 | 2.0051 | 1.1520 |
| sg13_hv_pmos | ss | 0.8 | 4.373e-23 | +1.215 | +0.153 | 2.0048 | 1.1520 |
| sg13_hv_pmos | ss | 1 | 5.227e-23 | +1.213 | +0.153 | 2.0050 | 1.1520 |
| sg13_hv_pmos | ss | 1.4 | 6.964e-23 | +1.213 | +0.151 | 2.0052 | 1.1520 |
| sg13_hv_pmos | ss | 2.8 | 1.313e-22 | +1.214 | +0.150 | 2.0053 | 1.1520 |
| sg13_hv_pmos | ss | 4 | 1.844e-22 | +1.215 | +0.149 | 2.0053 | 1.1520 |
| sg13_hv_pmos | ss | 5.6 | 2.556e-22 | +1.216 | +0.149 | 2.0053 | 1.1520 |
| sg13_hv_pmos | ss | 8 | 3.626e-22 | +1.217 | +0.149 | 2.0054 | 1.1520 |
| sg13_hv_pmos | ff | 0.4 | 2.22e-23 | +1.339 | +0.176 | 2.0228 | 1.1520 |
| sg13_hv_pmos | ff | 0.6 | 2.496e-23 | +1.286 | +0.166 | 2.0117 | 1.1520 |
| sg13_hv_pmos | ff | 0.8 | 3.041e-23 | +1.271 | +0.164 | 2.0102 | 1.1520 |
| sg13_hv_pmos | ff | 1 | 3.637e-23 | +1.267 | +0.164 | 2.0101 | 1.1520 |
| sg13_hv_pmos | ff | 1.4 | 4.859e-23 | +1.265 | +0.163 | 2.0101 | 1.1520 |
| sg13_hv_pmos | ff | 2.8 | 9.211e-23 | +1.266 | +0.162 | 2.0102 | 1.1520 |
| sg13_hv_pmos | ff | 4 | 1.297e-22 | +1.267 | +0.162 | 2.0103 | 1.1520 |
| sg13_hv_pmos | ff | 5.6 | 1.802e-22 | +1.267 | +0.162 | 2.0104 | 1.1520 |
| sg13_hv_pmos | ff | 8 | 2.563e-22 | +1.268 | +0.162 | 2.0105 | 1.1520 |
| sg13_hv_pmos | sf | 0.4 | 2.473e-23 | +1.279 | +0.171 | 2.0114 | 1.1520 |
| sg13_hv_pmos | sf | 0.6 | 2.891e-23 | +1.236 | +0.159 | 2.0050 | 1.1520 |
| sg13_hv_pmos | sf | 0.8 | 3.543e-23 | +1.226 | +0.157 | 2.0045 | 1.1520 |
| sg13_hv_pmos | sf | 1 | 4.235e-23 | +1.223 | +0.157 | 2.0046 | 1.1520 |
| sg13_hv_pmos | sf | 1.4 | 5.643e-23 | +1.222 | +0.156 | 2.0047 | 1.1520 |
| sg13_hv_pmos | sf | 2.8 | 1.064e-22 | +1.223 | +0.155 | 2.0048 | 1.1520 |
| sg13_hv_pmos | sf | 4 | 1.496e-22 | +1.224 | +0.155 | 2.0049 | 1.1520 |
| sg13_hv_pmos | sf | 5.6 | 2.073e-22 | +1.225 | +0.155 | 2.0050 | 1.1520 |
| sg13_hv_pmos | sf | 8 | 2.942e-22 | +1.226 | +0.155 | 2.0050 | 1.1520 |
| sg13_hv_pmos | fs | 0.4 | 2.627e-23 | +1.294 | +0.174 | 2.0113 | 1.1520 |
| sg13_hv_pmos | fs | 0.6 | 3.049e-23 | +1.251 | +0.160 | 2.0044 | 1.1520 |
| sg13_hv_pmos | fs | 0.8 | 3.722e-23 | +1.240 | +0.158 | 2.0036 | 1.1520 |
| sg13_hv_pmos | fs | 1 | 4.432e-23 | +1.236 | +0.157 | 2.0034 | 1.1520 |
| sg13_hv_pmos | fs | 1.4 | 6.931e-23 | +1.273 | +0.164 | 2.0161 | 1.1520 |
| sg13_hv_pmos | fs | 2.8 | 1.321e-22 | +1.275 | +0.162 | 2.0164 | 1.1520 |
| sg13_hv_pmos | fs | 4 | 1.864e-22 | +1.276 | +0.162 | 2.0165 | 1.1520 |
| sg13_hv_pmos | fs | 5.6 | 2.595e-22 | +1.277 | +0.162 | 2.0166 | 1.1520 |
| sg13_hv_pmos | fs | 8 | 3.7e-22 | +1.278 | +0.162 | 2.0167 | 1.1520 |

Over every corner and length, sg13_hv_nmos has AF from 1.93 to 2.00 and EF from 1.000 to 1.000, and sg13_hv_pmos has AF from 2.00 to 2.02 and EF from 1.152 to 1.152.

## 4 Residuals

The following table gives, for each device and corner, the points the fit used, the bias points that lend it no frequency, the worst residual of one set over every length, that of a fixed KF per length, the worst residual of the sets per length, the worst error at 2 um and the worst error above V_SB = 0. Residuals are the fit over the .noise flicker part in dB, each with the bias point and frequency where it lies.

| Device | Corner | Points | Bias points unused | One set (dB) | Fixed KF (dB) | Worst residual (dB) | At | Error at 2 um (dB) | At | Error above V_SB = 0 (dB) | At | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 5176 | 0 | +3.62 | +3.42 | -0.08 | L = 0.6 um, 563 uA, 1 Hz | -0.04 | 182 uA, 79.4 kHz | -0.19 | L = 4 um, 3.37 uA, 3.16 kHz | pass |
| sg13_hv_nmos | ss | 4443 | 0 | +3.58 | +3.08 | -0.04 | L = 0.6 um, 416 uA, 501 kHz | -0.03 | 127 uA, 1 Hz | +0.16 | L = 0.8 um, 0.0681 uA, 1 Hz | pass |
| sg13_hv_nmos | ff | 6278 | 0 | +3.34 | +3.30 | -0.17 | L = 0.6 um, 800 uA, 1 Hz | +0.08 | 57.1 uA, 39.8 kHz | -0.27 | L = 0.8 um, 16.8 uA, 1 Hz | pass |
| sg13_hv_nmos | sf | 5177 | 0 | +3.68 | +3.42 | -0.08 | L = 0.6 um, 542 uA, 1 Hz | -0.05 | 175 uA, 79.4 kHz | +0.25 | L = 1.4 um, 0.0141 uA, 100 Hz | pass |
| sg13_hv_nmos | fs | 5175 | 0 | +3.77 | +3.43 | -0.08 | L = 0.6 um, 584 uA, 1 Hz | -0.04 | 188 uA, 79.4 kHz | +0.20 | L = 2 um, 0.0101 uA, 1 Hz | pass |
| sg13_hv_pmos | tt | 3928 | 0 | +4.91 | +2.51 | -0.03 | L = 0.4 um, 235 uA, 1 Hz | +0.04 | 16.8 uA, 7.94 kHz | -0.25 | L = 8 um, 0.00435 uA, 1 Hz | pass |
| sg13_hv_pmos | ss | 3359 | 0 | +3.38 | +1.64 | +0.02 | L = 0.4 um, 78.5 uA, 1 Hz | +0.04 | 12.6 uA, 6.31 kHz | -0.30 | L = 4 um, 0.0124 uA, 15.8 Hz | pass |
| sg13_hv_pmos | ff | 4842 | 0 | +3.50 | +2.11 | -0.05 | L = 0.4 um, 306 uA, 501 kHz | +0.05 | 14.8 uA, 1 Hz | -0.24 | L = 0.4 um, 9.03 uA, 39.8 kHz | pass |
| sg13_hv_pmos | sf | 3941 | 0 | +4.31 | +2.23 | -0.03 | L = 0.4 um, 246 uA, 398 kHz | +0.04 | 17.2 uA, 7.94 kHz | -0.25 | L = 5.6 um, 0.00698 uA, 1 Hz | pass |
| sg13_hv_pmos | fs | 3877 | 0 | +7.78 | +2.76 | -0.03 | L = 0.4 um, 225 uA, 1 Hz | +0.04 | 16.3 uA, 1 Hz | -0.32 | L = 2.8 um, 0.00381 uA, 7.94 Hz | pass |

The worst residual of the fits is -0.17 dB (sg13_hv_nmos at ff, L = 0.6 um, 800 uA, 1 Hz), and the worst error at 2 um is +0.08 dB (sg13_hv_nmos at ff, 57.1 uA, 39.8 kHz). Above V_SB = 0 the worst error is -0.32 dB (sg13_hv_pmos at fs, L = 2.8 um, 0.00381 uA, 7.94 Hz).

Every fit is within 1 dB.

The following table gives the worst residual of the fit at each gm/ID of the tables, rounded to 0.5 1/V, over every length including the held-out one, one row at V_SB = 0 and one over the higher V_SB where the tables have them.

| Device | Corner | V_SB | 2.5 | 3 | 4 | 5 | 6 | 7.5 | 10 | 12.5 | 15 | 17.5 | 20 | 22.5 | 25 | 27.5 | 30 | 32.5 | 35 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 0 | -0.08 | +0.03 | +0.08 | +0.05 | +0.03 | -0.03 | -0.06 | -0.05 | -0.02 | +0.02 | +0.04 | +0.04 | +0.02 | -0.02 |  |  |  |
| sg13_hv_nmos | ss | 0 | -0.04 | +0.03 | +0.04 | +0.02 | -0.01 | -0.03 | -0.03 | -0.01 | +0.02 | +0.03 | -0.01 | +0.01 |  |  |  |  |  |
| sg13_hv_nmos | ff | 0 | -0.17 | +0.02 | +0.14 | +0.13 | +0.08 | +0.04 | -0.07 | -0.10 | -0.10 | -0.07 | -0.03 | +0.04 | +0.06 | +0.07 | +0.07 | +0.04 | -0.04 |
| sg13_hv_nmos | sf | 0 | -0.08 | +0.03 | +0.08 | +0.05 | +0.03 | -0.03 | -0.06 | -0.05 | -0.02 | +0.03 | +0.04 | +0.04 | +0.02 | -0.02 |  |  |  |
| sg13_hv_nmos | fs | 0 | -0.08 | +0.03 | +0.08 | +0.05 | +0.03 | -0.03 | -0.06 | -0.05 | -0.02 | +0.02 | +0.04 | +0.04 | +0.02 | -0.02 |  |  |  |
| sg13_hv_pmos | tt | 0 | -0.03 | +0.03 | +0.04 | +0.04 | +0.03 | +0.02 | -0.02 | -0.02 | +0.02 | +0.03 | +0.04 | +0.04 | +0.02 |  |  |  |  |
| sg13_hv_pmos | ss | 0 | -0.02 | +0.03 | +0.04 | +0.03 | +0.03 | +0.02 | -0.02 | +0.02 | +0.03 | +0.03 | +0.02 |  |  |  |  |  |  |
| sg13_hv_pmos | ff | 0 | -0.05 | +0.02 | +0.04 | +0.05 | +0.04 | +0.03 | -0.02 | -0.04 | -0.03 | -0.02 | +0.02 | +0.03 | +0.04 | +0.05 | +0.04 | -0.03 |  |
| sg13_hv_pmos | sf | 0 | -0.03 | +0.03 | +0.04 | +0.04 | +0.03 | +0.02 | -0.02 | -0.02 | +0.02 | +0.03 | +0.04 | +0.04 | +0.02 |  |  |  |  |
| sg13_hv_pmos | fs | 0 | -0.03 | +0.03 | +0.04 | +0.03 | +0.03 | +0.02 | -0.02 | -0.02 | +0.03 | +0.04 | +0.04 | +0.02 | -0.01 |  |  |  |  |
| sg13_hv_nmos | tt | above 0 | -0.14 | -0.11 | +0.10 | -0.11 | -0.13 | -0.16 | -0.19 | -0.17 | -0.14 | -0.11 | -0.08 | -0.06 | -0.06 | -0.08 | +0.17 |  |  |
| sg13_hv_nmos | ss | above 0 | -0.11 | +0.10 | +0.08 | -0.09 | -0.11 | -0.13 | -0.13 | -0.11 | -0.08 | -0.06 | -0.06 | -0.08 | +0.16 |  |  |  |  |
| sg13_hv_nmos | ff | above 0 | -0.19 | -0.16 | +0.14 | -0.13 | -0.16 | -0.20 | -0.25 | -0.27 | -0.25 | -0.21 | -0.17 | -0.13 | -0.09 | -0.06 | +0.05 | -0.05 | -0.07 |
| sg13_hv_nmos | sf | above 0 | -0.15 | -0.12 | -0.10 | -0.11 | -0.14 | -0.17 | -0.19 | -0.17 | -0.14 | -0.11 | -0.08 | -0.06 | -0.06 | -0.08 | +0.25 |  |  |
| sg13_hv_nmos | fs | above 0 | -0.13 | +0.11 | +0.11 | -0.10 | -0.13 | -0.16 | -0.18 | -0.17 | -0.14 | -0.11 | -0.08 | -0.06 | -0.06 | -0.08 | +0.20 |  |  |
| sg13_hv_pmos | tt | above 0 | -0.09 | -0.08 | -0.10 | -0.13 | -0.16 | -0.19 | -0.22 | -0.23 | -0.22 | -0.22 | -0.21 | -0.22 | -0.23 | -0.25 |  |  |  |
| sg13_hv_pmos | ss | above 0 | -0.08 | -0.08 | -0.10 | -0.14 | -0.17 | -0.20 | -0.23 | -0.23 | -0.24 | -0.25 | -0.27 | -0.30 |  |  |  |  |  |
| sg13_hv_pmos | ff | above 0 | -0.12 | -0.09 | -0.10 | -0.12 | -0.15 | -0.19 | -0.22 | -0.24 | -0.23 | -0.22 | -0.20 | -0.19 | -0.18 | -0.17 | -0.17 | -0.17 | -0.19 |
| sg13_hv_pmos | sf | above 0 | -0.09 | -0.08 | -0.10 | -0.13 | -0.16 | -0.19 | -0.22 | -0.23 | -0.22 | -0.22 | -0.21 | -0.22 | -0.23 | -0.25 |  |  |  |
| sg13_hv_pmos | fs | above 0 | -0.09 | -0.08 | -0.09 | -0.13 | -0.16 | -0.19 | -0.22 | -0.23 | -0.22 | -0.22 | -0.21 | -0.22 | -0.23 | -0.32 |  |  |  |

## 5 Figures

Each figure shows one device at tt and V_SB = 0. The left plot gives the .noise flicker part (markers) at the frequencies the fit used and the fit (lines) for the lowest and highest current of three lengths, the held-out length dashed. The right plot gives both at 100 Hz over the drain current for every length, with markers only where that frequency is used. `make flicker` writes them, and the same plots at every corner to build/plots/.

![sg13_hv_nmos at tt](figures/flicker_sg13_hv_nmos.png)

![sg13_hv_pmos at tt](figures/flicker_sg13_hv_pmos.png)
