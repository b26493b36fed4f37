# Flicker fit of sg13_hv_nmos and sg13_hv_pmos

Written by `make flicker` (`pownoise flicker`) from the device tables that `make tables` writes to build/tables/. Edits are lost when it runs again.

## 1 Model

The gate-referred flicker PSD of each device follows equation 5.16 of "Ultra-low-noise readout circuits for magnetoresistive sensors", section 5.2.4,

    S_V,flicker = KF * I_ds^AF / (C_ox * L^2 * f^EF * g_m^2)

in SI units (A, S, m, Hz, F/m2, V2/Hz). C_ox is the typical value of each device, 4.650 fF/um2 (sg13_hv_nmos) and 4.972 fF/um2 (sg13_hv_pmos), from the oxide thickness of the kit's model cards. The corners scale the oxide thickness by 0.96 to 1.04, and the fit at each corner takes that into KF.

The coefficients hold for devices of the tables' width, W = 10 um. A device of another width W is taken at the current and g_m it would have at 10 um, and its PSD is divided by W / 10 um, so equation 5.16 is multiplied by (10 um / W)^(AF - 1). Without that factor a fitted AF above 1 would make the flicker of a wide device fall more slowly than its gate area grows, where the kit's models scale it with the area at a fixed current density.

## 2 Fit

KF, AF and EF are fitted by least squares to the logarithm of the flicker part of the .noise tables, which is the gate-referred PSD less its white part. The tables hold 90 bias points for sg13_hv_nmos at tt, at lengths of 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um (sg13_hv_nmos) and 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um (sg13_hv_pmos), from 10 Hz to 10 MHz. Each bias point lends the fit its frequencies from the lowest up to the first at which the flicker part is less than 10 times the white part, so an error of half the white part moves a fitted point by at most 0.2 dB. Higher frequencies are not used, even where the PSD rises again. Every bias point weighs the same in the fit, however many frequencies it lends, so the points in weak inversion, whose flicker meets the white part at lower frequencies, are not outweighed by those in strong inversion.

The fit is made at each of the five MOS corners (tt, ss, ff, sf, fs), at the corner's temperature, so the noise model has coefficients of its own at every locked corner.

One set is fitted per device and corner to every length except 2 um. When that set leaves any point more than 1 dB off, one set is fitted per length instead. Between fitted lengths, log KF, AF and EF are interpolated linearly in log L, and outside them the set of the nearest length holds. The bias points at 2 um are left out of every fit and compared with the fit at 2 um, and the fit is accepted when none of them lies more than 1 dB off.

## 3 Coefficients

The following table gives the coefficients of each device and corner, one row for one set and one row per fitted length otherwise.

| Device | Corner | L (um) | KF | AF | EF |
|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 0.45 | 1.998e-26 | 1.4051 | 0.9989 |
| sg13_hv_nmos | tt | 0.6 | 1.737e-26 | 1.3843 | 0.9991 |
| sg13_hv_nmos | tt | 0.8 | 1.916e-26 | 1.3860 | 0.9993 |
| sg13_hv_nmos | tt | 1 | 2.304e-26 | 1.3958 | 0.9992 |
| sg13_hv_nmos | tt | 1.4 | 2.881e-26 | 1.4047 | 0.9994 |
| sg13_hv_nmos | tt | 2.8 | 4.213e-26 | 1.4142 | 0.9990 |
| sg13_hv_nmos | tt | 4 | 5.078e-26 | 1.4173 | 0.9993 |
| sg13_hv_nmos | tt | 5.6 | 5.982e-26 | 1.4193 | 0.9991 |
| sg13_hv_nmos | tt | 8 | 6.925e-26 | 1.4200 | 0.9961 |
| sg13_hv_nmos | ss | 0.45 | 5.637e-26 | 1.5024 | 0.9983 |
| sg13_hv_nmos | ss | 0.6 | 4.455e-26 | 1.4693 | 0.9993 |
| sg13_hv_nmos | ss | 0.8 | 5.18e-26 | 1.4732 | 0.9987 |
| sg13_hv_nmos | ss | 1 | 6.787e-26 | 1.4881 | 0.9987 |
| sg13_hv_nmos | ss | 1.4 | 9.538e-26 | 1.5042 | 0.9976 |
| sg13_hv_nmos | ss | 2.8 | 1.781e-25 | 1.5271 | 0.9955 |
| sg13_hv_nmos | ss | 4 | 2.321e-25 | 1.5342 | 0.9917 |
| sg13_hv_nmos | ss | 5.6 | 3.032e-25 | 1.5405 | 0.9914 |
| sg13_hv_nmos | ss | 8 | 3.678e-25 | 1.5425 | 0.9843 |
| sg13_hv_nmos | ff | 0.45 | 6.302e-27 | 1.2977 | 0.9999 |
| sg13_hv_nmos | ff | 0.6 | 6.122e-27 | 1.2919 | 0.9997 |
| sg13_hv_nmos | ff | 0.8 | 6.684e-27 | 1.2964 | 0.9998 |
| sg13_hv_nmos | ff | 1 | 7.9e-27 | 1.3072 | 0.9998 |
| sg13_hv_nmos | ff | 1.4 | 9.449e-27 | 1.3156 | 1.0000 |
| sg13_hv_nmos | ff | 2.8 | 1.215e-26 | 1.3203 | 0.9995 |
| sg13_hv_nmos | ff | 4 | 1.37e-26 | 1.3211 | 0.9998 |
| sg13_hv_nmos | ff | 5.6 | 1.527e-26 | 1.3214 | 0.9998 |
| sg13_hv_nmos | ff | 8 | 1.719e-26 | 1.3217 | 1.0001 |
| sg13_hv_nmos | sf | 0.45 | 2.021e-26 | 1.4037 | 0.9994 |
| sg13_hv_nmos | sf | 0.6 | 1.773e-26 | 1.3842 | 0.9991 |
| sg13_hv_nmos | sf | 0.8 | 1.963e-26 | 1.3863 | 0.9993 |
| sg13_hv_nmos | sf | 1 | 2.368e-26 | 1.3964 | 0.9993 |
| sg13_hv_nmos | sf | 1.4 | 2.969e-26 | 1.4055 | 0.9994 |
| sg13_hv_nmos | sf | 2.8 | 4.361e-26 | 1.4152 | 0.9990 |
| sg13_hv_nmos | sf | 4 | 5.267e-26 | 1.4185 | 0.9994 |
| sg13_hv_nmos | sf | 5.6 | 6.212e-26 | 1.4205 | 0.9992 |
| sg13_hv_nmos | sf | 8 | 7.203e-26 | 1.4214 | 0.9962 |
| sg13_hv_nmos | fs | 0.45 | 1.983e-26 | 1.4065 | 0.9991 |
| sg13_hv_nmos | fs | 0.6 | 1.705e-26 | 1.3846 | 0.9991 |
| sg13_hv_nmos | fs | 0.8 | 1.872e-26 | 1.3859 | 0.9992 |
| sg13_hv_nmos | fs | 1 | 2.243e-26 | 1.3954 | 0.9992 |
| sg13_hv_nmos | fs | 1.4 | 2.808e-26 | 1.4042 | 0.9997 |
| sg13_hv_nmos | fs | 2.8 | 4.077e-26 | 1.4132 | 0.9989 |
| sg13_hv_nmos | fs | 4 | 4.905e-26 | 1.4163 | 0.9992 |
| sg13_hv_nmos | fs | 5.6 | 5.779e-26 | 1.4183 | 0.9991 |
| sg13_hv_nmos | fs | 8 | 6.668e-26 | 1.4188 | 0.9960 |
| sg13_hv_pmos | tt | 0.4 | 3.663e-25 | 1.6393 | 1.1519 |
| sg13_hv_pmos | tt | 0.6 | 5.95e-25 | 1.6743 | 1.1515 |
| sg13_hv_pmos | tt | 0.8 | 8.215e-25 | 1.6916 | 1.1512 |
| sg13_hv_pmos | tt | 1 | 1.015e-24 | 1.7004 | 1.1504 |
| sg13_hv_pmos | tt | 1.4 | 1.309e-24 | 1.7071 | 1.1482 |
| sg13_hv_pmos | tt | 2.8 | 2.109e-24 | 1.7101 | 1.1529 |
| sg13_hv_pmos | tt | 4 | 6.219e-25 | 1.6074 | 1.1548 |
| sg13_hv_pmos | tt | 5.6 | 7.179e-25 | 1.6055 | 1.1504 |
| sg13_hv_pmos | tt | 8 | 8.706e-25 | 1.6051 | 1.1494 |
| sg13_hv_pmos | ss | 0.4 | 4.841e-25 | 1.6601 | 1.1520 |
| sg13_hv_pmos | ss | 0.6 | 7.405e-25 | 1.6919 | 1.1509 |
| sg13_hv_pmos | ss | 0.8 | 9.798e-25 | 1.7056 | 1.1520 |
| sg13_hv_pmos | ss | 1 | 1.174e-24 | 1.7117 | 1.1524 |
| sg13_hv_pmos | ss | 1.4 | 1.462e-24 | 1.7155 | 1.1512 |
| sg13_hv_pmos | ss | 2.8 | 2.228e-24 | 1.7162 | 1.1500 |
| sg13_hv_pmos | ss | 4 | 2.831e-24 | 1.7162 | 1.1518 |
| sg13_hv_pmos | ss | 5.6 | 9.722e-25 | 1.6268 | 1.1511 |
| sg13_hv_pmos | ss | 8 | 1.192e-24 | 1.6264 | 1.1505 |
| sg13_hv_pmos | ff | 0.4 | 8.171e-26 | 1.5154 | 1.1520 |
| sg13_hv_pmos | ff | 0.6 | 8.842e-26 | 1.5181 | 1.1522 |
| sg13_hv_pmos | ff | 0.8 | 9.546e-26 | 1.5180 | 1.1520 |
| sg13_hv_pmos | ff | 1 | 1.018e-25 | 1.5175 | 1.1520 |
| sg13_hv_pmos | ff | 1.4 | 1.135e-25 | 1.5168 | 1.1521 |
| sg13_hv_pmos | ff | 2.8 | 1.491e-25 | 1.5164 | 1.1523 |
| sg13_hv_pmos | ff | 4 | 1.741e-25 | 1.5162 | 1.1521 |
| sg13_hv_pmos | ff | 5.6 | 2.024e-25 | 1.5160 | 1.1515 |
| sg13_hv_pmos | ff | 8 | 2.444e-25 | 1.5168 | 1.1535 |
| sg13_hv_pmos | sf | 0.4 | 3.577e-25 | 1.6388 | 1.1523 |
| sg13_hv_pmos | sf | 0.6 | 5.519e-25 | 1.6696 | 1.1521 |
| sg13_hv_pmos | sf | 0.8 | 7.111e-25 | 1.6822 | 1.1503 |
| sg13_hv_pmos | sf | 1 | 8.565e-25 | 1.6888 | 1.1506 |
| sg13_hv_pmos | sf | 1.4 | 1.076e-24 | 1.6932 | 1.1503 |
| sg13_hv_pmos | sf | 2.8 | 1.651e-24 | 1.6945 | 1.1520 |
| sg13_hv_pmos | sf | 4 | 6.101e-25 | 1.6074 | 1.1545 |
| sg13_hv_pmos | sf | 5.6 | 7.04e-25 | 1.6055 | 1.1502 |
| sg13_hv_pmos | sf | 8 | 8.531e-25 | 1.6050 | 1.1492 |
| sg13_hv_pmos | fs | 0.4 | 3.753e-25 | 1.6400 | 1.1514 |
| sg13_hv_pmos | fs | 0.6 | 6.606e-25 | 1.6812 | 1.1515 |
| sg13_hv_pmos | fs | 0.8 | 9.824e-25 | 1.7047 | 1.1496 |
| sg13_hv_pmos | fs | 1 | 1.402e-24 | 1.7239 | 1.1498 |
| sg13_hv_pmos | fs | 1.4 | 3.637e-25 | 1.6065 | 1.1516 |
| sg13_hv_pmos | fs | 2.8 | 5.133e-25 | 1.6067 | 1.1524 |
| sg13_hv_pmos | fs | 4 | 6.229e-25 | 1.6068 | 1.1529 |
| sg13_hv_pmos | fs | 5.6 | 7.33e-25 | 1.6057 | 1.1506 |
| sg13_hv_pmos | fs | 8 | 8.893e-25 | 1.6053 | 1.1497 |

Over every corner and length, sg13_hv_nmos has AF from 1.29 to 1.54 and EF from 0.984 to 1.000, and sg13_hv_pmos has AF from 1.52 to 1.72 and EF from 1.148 to 1.155.

## 4 Residuals

The following table gives, for each device and corner, the points the fit used, the bias points that lend it no frequency, the worst residual of one set, the worst residual of the fit kept and the worst error at 2 um. Residuals are the fit over the .noise flicker part in dB, each with the bias point and frequency where it lies.

| Device | Corner | Points | Bias points unused | One set (dB) | Fit kept | Worst residual (dB) | At | Error at 2 um (dB) | At | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 2370 | 0 | +3.89 | per length | +1.14 | L = 0.45 um, 1.4 uA, 20 kHz | +1.01 | 0.217 uA, 794 Hz | fail, over 1 dB |
| sg13_hv_nmos | ss | 2005 | 0 | +5.37 | per length | +1.90 | L = 8 um, 0.0103 uA, 10 Hz | +1.71 | 0.0688 uA, 251 Hz | fail, over 1 dB |
| sg13_hv_nmos | ff | 2522 | 0 | +2.11 | per length | +0.68 | L = 0.45 um, 312 uA, 794 kHz | +0.44 | 0.633 uA, 2 kHz | pass |
| sg13_hv_nmos | sf | 2372 | 0 | +3.85 | per length | +1.13 | L = 0.45 um, 1.38 uA, 25.1 kHz | +1.03 | 0.208 uA, 794 Hz | fail, over 1 dB |
| sg13_hv_nmos | fs | 2367 | 0 | +3.92 | per length | +1.13 | L = 0.45 um, 1.43 uA, 20 kHz | +1.00 | 0.226 uA, 794 Hz | pass |
| sg13_hv_pmos | tt | 1616 | 3 | +5.53 | per length | +1.72 | L = 2.8 um, 0.00538 uA, 10 Hz | +1.78 | 0.00754 uA, 15.8 Hz | fail, over 1 dB |
| sg13_hv_pmos | ss | 1256 | 2 | +4.74 | per length | +1.06 | L = 2.8 um, 0.0139 uA, 20 Hz | +1.11 | 0.0199 uA, 31.6 Hz | fail, over 1 dB |
| sg13_hv_pmos | ff | 1866 | 0 | -3.24 | per length | +0.34 | L = 2.8 um, 0.139 uA, 10 Hz | +0.36 | 0.198 uA, 10 Hz | pass |
| sg13_hv_pmos | sf | 1622 | 3 | +5.34 | per length | +1.57 | L = 2.8 um, 0.00814 uA, 12.6 Hz | +1.61 | 0.0116 uA, 25.1 Hz | fail, over 1 dB |
| sg13_hv_pmos | fs | 1601 | 0 | +6.98 | per length | +1.85 | L = 1 um, 0.0105 uA, 50.1 Hz | +0.70 | 0.0784 uA, 10 Hz | pass |

One set per length was needed for 10 of 10 fits. The worst residual of the fits kept is +1.90 dB (sg13_hv_nmos at ss, L = 8 um, 0.0103 uA, 10 Hz), and the worst error at 2 um is +1.78 dB (sg13_hv_pmos at tt, 0.00754 uA, 15.8 Hz).

6 of 10 fits are more than 1 dB off at 2 um: sg13_hv_nmos at tt, sg13_hv_nmos at ss, sg13_hv_nmos at sf, sg13_hv_pmos at tt, sg13_hv_pmos at ss, sg13_hv_pmos at sf.

The following table gives the worst residual of the fit kept at each gm/ID of the tables, rounded to 0.5 1/V, over every length including the held-out one.

| Device | Corner | 5 | 7.5 | 10 | 12.5 | 15 | 17.5 | 20 | 22.5 | 25 |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | +1.11 | +0.18 | -0.41 | -0.63 | -0.67 | -0.57 | -0.33 | +0.23 | +1.14 |
| sg13_hv_nmos | ss | +1.79 | +0.52 | -0.53 | -0.97 | -1.17 | -1.11 | -0.60 | +1.90 |  |
| sg13_hv_nmos | ff | +0.68 | -0.06 | -0.34 | -0.42 | -0.38 | -0.25 | -0.07 | +0.22 | +0.58 |
| sg13_hv_nmos | sf | +1.10 | +0.18 | -0.41 | -0.62 | -0.66 | -0.57 | -0.34 | +0.23 | +1.13 |
| sg13_hv_nmos | fs | +1.10 | +0.18 | -0.40 | -0.62 | -0.66 | -0.56 | -0.32 | +0.22 | +1.13 |
| sg13_hv_pmos | tt | +1.39 | +0.64 | -0.18 | -0.47 | -0.78 | -0.96 | -0.96 | +0.66 | +1.78 |
| sg13_hv_pmos | ss | +0.96 | +0.26 | -0.30 | -0.63 | -0.75 | -0.57 | +1.11 |  |  |
| sg13_hv_pmos | ff | +0.22 | +0.11 | -0.06 | -0.15 | -0.20 | -0.19 | -0.11 | +0.08 | +0.36 |
| sg13_hv_pmos | sf | +1.22 | +0.54 | -0.17 | -0.44 | -0.71 | -0.85 | -0.82 | +0.64 | +1.61 |
| sg13_hv_pmos | fs | +1.55 | +0.72 | -0.17 | -0.47 | -0.82 | -1.04 | -1.09 | -0.82 | +1.85 |

## 5 Figures

Each figure shows one device at tt. The left plot gives the .noise flicker part (markers) at the frequencies the fit used and the fit (lines) for the lowest and highest current of three lengths, the held-out length dashed. The right plot gives both at 100 Hz over the drain current for every length, with markers only where that frequency is used. `make flicker` writes them, and the same plots at every corner to build/plots/.

![sg13_hv_nmos at tt](figures/flicker_sg13_hv_nmos.png)

![sg13_hv_pmos at tt](figures/flicker_sg13_hv_pmos.png)
