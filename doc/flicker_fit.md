# Flicker fit of sg13_hv_nmos and sg13_hv_pmos

Written by `make flicker` (`pownoise flicker`) from the device tables that `make tables` writes to build/tables/. Edits are lost when it runs again.

## 1 Model

The gate-referred flicker PSD of each device follows equation 5.16 of "Ultra-low-noise readout circuits for magnetoresistive sensors", section 5.2.4,

    S_V,flicker = KF * I_ds^AF / (C_ox * L^2 * f^EF * g_m^2)

in SI units (A, S, m, Hz, F/m2, V2/Hz). C_ox is the typical value of each device, 4.650 fF/um2 (sg13_hv_nmos) and 4.972 fF/um2 (sg13_hv_pmos), from the oxide thickness of the kit's model cards. The corners scale the oxide thickness by 0.96 to 1.04, and the fit at each corner takes that into KF.

The coefficients hold for devices of the tables' width, W = 10 um. A device of another width W is taken at the current and g_m it would have at 10 um, and its PSD is divided by W / 10 um, so equation 5.16 is multiplied by (10 um / W)^(AF - 1). Without that factor a fitted AF above 1 would make the flicker of a wide device fall more slowly than its gate area grows, where the kit's models scale it with the area at a fixed current density.

## 2 Fit

KF, AF and EF are fitted by least squares to the logarithm of the flicker part of the .noise tables, which is the gate-referred PSD less its white part. The tables hold 90 bias points for sg13_hv_nmos at tt, at lengths of 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um (sg13_hv_nmos) and 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um (sg13_hv_pmos), from 10 Hz to 10 MHz. The fit takes the bias points whose gm/ID lies from 7.5 to 20 1/V, the span in which the input pair, the mirror and the tail are biased. Equation 5.16 is a straight line in log I_ds and log g_m, while the models' flicker bows against it over the tables' whole span, so a fit to every bias point is off by up to 1.9 dB at both ends and by more than 1 dB at 2 um at six of the ten corners. Section 4 gives the residuals of the fit kept over every gm/ID of the tables, outside the span too. Each bias point lends the fit its frequencies from the lowest up to the first at which the flicker part is less than 10 times the white part, so an error of half the white part moves a fitted point by at most 0.2 dB. Higher frequencies are not used, even where the PSD rises again. Every bias point weighs the same in the fit, however many frequencies it lends, so the points in weak inversion, whose flicker meets the white part at lower frequencies, are not outweighed by those in strong inversion.

The fit is made at each of the five MOS corners (tt, ss, ff, sf, fs), at the corner's temperature, so the noise model has coefficients of its own at every locked corner.

One set is fitted per device and corner to every length except 2 um. When that set leaves any point more than 1 dB off, one set is fitted per length instead. Between fitted lengths, log KF, AF and EF are interpolated linearly in log L, and outside them the set of the nearest length holds. The bias points at 2 um are left out of every fit and compared with the fit at 2 um, and the fit is accepted when none of them lies more than 1 dB off.

## 3 Coefficients

The following table gives the coefficients of each device and corner, one row for one set and one row per fitted length otherwise.

| Device | Corner | L (um) | KF | AF | EF |
|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 0.45 | 1.584e-26 | 1.3744 | 0.9999 |
| sg13_hv_nmos | tt | 0.6 | 1.491e-26 | 1.3631 | 0.9999 |
| sg13_hv_nmos | tt | 0.8 | 1.631e-26 | 1.3652 | 1.0000 |
| sg13_hv_nmos | tt | 1 | 1.881e-26 | 1.3722 | 0.9998 |
| sg13_hv_nmos | tt | 1.4 | 2.229e-26 | 1.3777 | 0.9998 |
| sg13_hv_nmos | tt | 2.8 | 3.001e-26 | 1.3821 | 0.9996 |
| sg13_hv_nmos | tt | 4 | 3.486e-26 | 1.3833 | 0.9999 |
| sg13_hv_nmos | tt | 5.6 | 3.996e-26 | 1.3841 | 0.9999 |
| sg13_hv_nmos | tt | 8 | 4.614e-26 | 1.3847 | 0.9999 |
| sg13_hv_nmos | ss | 0.45 | 4.379e-26 | 1.4686 | 1.0000 |
| sg13_hv_nmos | ss | 0.6 | 4.048e-26 | 1.4523 | 0.9999 |
| sg13_hv_nmos | ss | 0.8 | 4.587e-26 | 1.4545 | 0.9996 |
| sg13_hv_nmos | ss | 1 | 5.498e-26 | 1.4623 | 1.0000 |
| sg13_hv_nmos | ss | 1.4 | 6.93e-26 | 1.4697 | 1.0000 |
| sg13_hv_nmos | ss | 2.8 | 1.066e-25 | 1.4791 | 0.9992 |
| sg13_hv_nmos | ss | 4 | 1.318e-25 | 1.4824 | 0.9990 |
| sg13_hv_nmos | ss | 5.6 | 1.602e-25 | 1.4848 | 0.9991 |
| sg13_hv_nmos | ss | 8 | 1.908e-25 | 1.4857 | 0.9964 |
| sg13_hv_nmos | ff | 0.45 | 6.699e-27 | 1.2980 | 0.9999 |
| sg13_hv_nmos | ff | 0.6 | 6.491e-27 | 1.2929 | 0.9999 |
| sg13_hv_nmos | ff | 0.8 | 6.989e-27 | 1.2965 | 1.0000 |
| sg13_hv_nmos | ff | 1 | 8.013e-27 | 1.3050 | 1.0000 |
| sg13_hv_nmos | ff | 1.4 | 9.218e-27 | 1.3104 | 1.0001 |
| sg13_hv_nmos | ff | 2.8 | 1.139e-26 | 1.3123 | 1.0000 |
| sg13_hv_nmos | ff | 4 | 1.262e-26 | 1.3121 | 0.9999 |
| sg13_hv_nmos | ff | 5.6 | 1.393e-26 | 1.3119 | 0.9999 |
| sg13_hv_nmos | ff | 8 | 1.546e-26 | 1.3115 | 0.9999 |
| sg13_hv_nmos | sf | 0.45 | 1.597e-26 | 1.3731 | 0.9999 |
| sg13_hv_nmos | sf | 0.6 | 1.515e-26 | 1.3626 | 0.9999 |
| sg13_hv_nmos | sf | 0.8 | 1.663e-26 | 1.3650 | 1.0000 |
| sg13_hv_nmos | sf | 1 | 1.924e-26 | 1.3723 | 1.0000 |
| sg13_hv_nmos | sf | 1.4 | 2.279e-26 | 1.3778 | 0.9998 |
| sg13_hv_nmos | sf | 2.8 | 3.073e-26 | 1.3824 | 0.9996 |
| sg13_hv_nmos | sf | 4 | 3.572e-26 | 1.3836 | 0.9999 |
| sg13_hv_nmos | sf | 5.6 | 4.097e-26 | 1.3844 | 0.9999 |
| sg13_hv_nmos | sf | 8 | 4.731e-26 | 1.3850 | 0.9999 |
| sg13_hv_nmos | fs | 0.45 | 1.568e-26 | 1.3757 | 0.9999 |
| sg13_hv_nmos | fs | 0.6 | 1.467e-26 | 1.3636 | 0.9999 |
| sg13_hv_nmos | fs | 0.8 | 1.597e-26 | 1.3653 | 0.9998 |
| sg13_hv_nmos | fs | 1 | 1.843e-26 | 1.3723 | 0.9998 |
| sg13_hv_nmos | fs | 1.4 | 2.186e-26 | 1.3777 | 1.0000 |
| sg13_hv_nmos | fs | 2.8 | 2.933e-26 | 1.3819 | 0.9996 |
| sg13_hv_nmos | fs | 4 | 3.406e-26 | 1.3831 | 0.9999 |
| sg13_hv_nmos | fs | 5.6 | 3.903e-26 | 1.3838 | 0.9999 |
| sg13_hv_nmos | fs | 8 | 4.504e-26 | 1.3844 | 0.9998 |
| sg13_hv_pmos | tt | 0.4 | 1.904e-25 | 1.5802 | 1.1519 |
| sg13_hv_pmos | tt | 0.6 | 2.204e-25 | 1.5892 | 1.1519 |
| sg13_hv_pmos | tt | 0.8 | 2.467e-25 | 1.5916 | 1.1521 |
| sg13_hv_pmos | tt | 1 | 2.694e-25 | 1.5924 | 1.1522 |
| sg13_hv_pmos | tt | 1.4 | 3.091e-25 | 1.5926 | 1.1519 |
| sg13_hv_pmos | tt | 2.8 | 4.277e-25 | 1.5924 | 1.1518 |
| sg13_hv_pmos | tt | 4 | 5.177e-25 | 1.5926 | 1.1526 |
| sg13_hv_pmos | tt | 5.6 | 6.138e-25 | 1.5920 | 1.1516 |
| sg13_hv_pmos | tt | 8 | 7.45e-25 | 1.5918 | 1.1512 |
| sg13_hv_pmos | ss | 0.4 | 7.572e-25 | 1.6935 | 1.1516 |
| sg13_hv_pmos | ss | 0.6 | 1.266e-24 | 1.7296 | 1.1513 |
| sg13_hv_pmos | ss | 0.8 | 1.735e-24 | 1.7447 | 1.1523 |
| sg13_hv_pmos | ss | 1 | 2.121e-24 | 1.7513 | 1.1528 |
| sg13_hv_pmos | ss | 1.4 | 2.711e-24 | 1.7557 | 1.1518 |
| sg13_hv_pmos | ss | 2.8 | 4.23e-24 | 1.7562 | 1.1497 |
| sg13_hv_pmos | ss | 4 | 5.333e-24 | 1.7553 | 1.1492 |
| sg13_hv_pmos | ss | 5.6 | 1.556e-24 | 1.6564 | 1.1518 |
| sg13_hv_pmos | ss | 8 | 1.932e-24 | 1.6562 | 1.1515 |
| sg13_hv_pmos | ff | 0.4 | 6.933e-26 | 1.4999 | 1.1520 |
| sg13_hv_pmos | ff | 0.6 | 7.317e-26 | 1.5009 | 1.1520 |
| sg13_hv_pmos | ff | 0.8 | 7.805e-26 | 1.5001 | 1.1520 |
| sg13_hv_pmos | ff | 1 | 8.256e-26 | 1.4992 | 1.1520 |
| sg13_hv_pmos | ff | 1.4 | 9.114e-26 | 1.4983 | 1.1519 |
| sg13_hv_pmos | ff | 2.8 | 1.181e-25 | 1.4978 | 1.1522 |
| sg13_hv_pmos | ff | 4 | 1.37e-25 | 1.4976 | 1.1520 |
| sg13_hv_pmos | ff | 5.6 | 1.589e-25 | 1.4976 | 1.1519 |
| sg13_hv_pmos | ff | 8 | 1.871e-25 | 1.4976 | 1.1519 |
| sg13_hv_pmos | sf | 0.4 | 1.908e-25 | 1.5820 | 1.1519 |
| sg13_hv_pmos | sf | 0.6 | 2.192e-25 | 1.5903 | 1.1519 |
| sg13_hv_pmos | sf | 0.8 | 2.449e-25 | 1.5926 | 1.1521 |
| sg13_hv_pmos | sf | 1 | 2.67e-25 | 1.5932 | 1.1522 |
| sg13_hv_pmos | sf | 1.4 | 3.063e-25 | 1.5934 | 1.1519 |
| sg13_hv_pmos | sf | 2.8 | 4.24e-25 | 1.5932 | 1.1518 |
| sg13_hv_pmos | sf | 4 | 5.134e-25 | 1.5933 | 1.1526 |
| sg13_hv_pmos | sf | 5.6 | 6.087e-25 | 1.5928 | 1.1515 |
| sg13_hv_pmos | sf | 8 | 7.387e-25 | 1.5925 | 1.1512 |
| sg13_hv_pmos | fs | 0.4 | 1.902e-25 | 1.5785 | 1.1519 |
| sg13_hv_pmos | fs | 0.6 | 2.217e-25 | 1.5882 | 1.1519 |
| sg13_hv_pmos | fs | 0.8 | 2.488e-25 | 1.5909 | 1.1521 |
| sg13_hv_pmos | fs | 1 | 2.717e-25 | 1.5916 | 1.1522 |
| sg13_hv_pmos | fs | 1.4 | 3.121e-25 | 1.5920 | 1.1519 |
| sg13_hv_pmos | fs | 2.8 | 4.319e-25 | 1.5918 | 1.1518 |
| sg13_hv_pmos | fs | 4 | 5.231e-25 | 1.5920 | 1.1526 |
| sg13_hv_pmos | fs | 5.6 | 6.198e-25 | 1.5915 | 1.1516 |
| sg13_hv_pmos | fs | 8 | 7.52e-25 | 1.5912 | 1.1513 |

Over every corner and length, sg13_hv_nmos has AF from 1.29 to 1.49 and EF from 0.996 to 1.000, and sg13_hv_pmos has AF from 1.50 to 1.76 and EF from 1.149 to 1.153.

## 4 Residuals

The following table gives, for each device and corner, the points the fit used, the bias points that lend it no frequency, the worst residual of one set, the worst residual of the fit kept and the worst error at 2 um. Residuals are the fit over the .noise flicker part in dB, each with the bias point and frequency where it lies.

| Device | Corner | Points | Bias points unused | One set (dB) | Fit kept | Worst residual (dB) | At | Error at 2 um (dB) | At | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 1624 | 0 | -2.12 | per length | +0.29 | L = 0.45 um, 5.16 uA, 63.1 kHz | +0.28 | 0.751 uA, 2 kHz | pass |
| sg13_hv_nmos | ss | 1526 | 0 | +3.37 | per length | +0.55 | L = 8 um, 0.0623 uA, 50.1 Hz | +0.51 | 0.308 uA, 1 kHz | pass |
| sg13_hv_nmos | ff | 1704 | 0 | -1.63 | per length | +0.20 | L = 0.45 um, 135 uA, 501 kHz | +0.16 | 1.36 uA, 10 Hz | pass |
| sg13_hv_nmos | sf | 1625 | 0 | -2.12 | per length | +0.29 | L = 0.45 um, 5.04 uA, 63.1 kHz | +0.28 | 0.727 uA, 2 kHz | pass |
| sg13_hv_nmos | fs | 1621 | 0 | +2.15 | per length | +0.29 | L = 0.45 um, 5.28 uA, 63.1 kHz | +0.27 | 0.776 uA, 2 kHz | pass |
| sg13_hv_pmos | tt | 1155 | 0 | -3.09 | per length | +0.24 | L = 4 um, 0.0922 uA, 10 Hz | +0.27 | 0.191 uA, 251 Hz | pass |
| sg13_hv_pmos | ss | 998 | 2 | +4.67 | per length | +0.75 | L = 2.8 um, 2.08 uA, 1 kHz | +0.77 | 2.98 uA, 2 kHz | pass |
| sg13_hv_pmos | ff | 1268 | 0 | -2.50 | per length | +0.09 | L = 2.8 um, 0.337 uA, 10 Hz | +0.12 | 0.48 uA, 10 Hz | pass |
| sg13_hv_pmos | sf | 1155 | 0 | -3.09 | per length | +0.24 | L = 4 um, 0.0959 uA, 10 Hz | +0.26 | 0.199 uA, 251 Hz | pass |
| sg13_hv_pmos | fs | 1155 | 0 | -3.08 | per length | +0.25 | L = 4 um, 0.0883 uA, 10 Hz | +0.28 | 0.183 uA, 251 Hz | pass |

One set per length was needed for 10 of 10 fits. The worst residual of the fits kept is +0.75 dB (sg13_hv_pmos at ss, L = 2.8 um, 2.08 uA, 1 kHz), and the worst error at 2 um is +0.77 dB (sg13_hv_pmos at ss, 2.98 uA, 2 kHz).

Every fit is within 1 dB at 2 um.

The following table gives the worst residual of the fit kept at each gm/ID of the tables, rounded to 0.5 1/V, over every length including the held-out one. Columns below 7.5 and above 20 1/V lie outside the fitted span, where the noise model extrapolates the fit.

| Device | Corner | 5 | 7.5 | 10 | 12.5 | 15 | 17.5 | 20 | 22.5 | 25 |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | +1.16 | +0.29 | -0.10 | -0.24 | -0.21 | -0.04 | +0.29 | +0.85 | +1.89 |
| sg13_hv_nmos | ss | +1.59 | +0.51 | -0.11 | -0.38 | -0.43 | -0.20 | +0.55 | +3.47 |  |
| sg13_hv_nmos | ff | +0.93 | +0.20 | -0.09 | -0.17 | -0.13 | -0.01 | +0.20 | +0.47 | +0.83 |
| sg13_hv_nmos | sf | +1.17 | +0.29 | -0.10 | -0.24 | -0.21 | -0.04 | +0.29 | +0.85 | +1.93 |
| sg13_hv_nmos | fs | +1.15 | +0.28 | -0.10 | -0.23 | -0.21 | -0.04 | +0.29 | +0.85 | +1.88 |
| sg13_hv_pmos | tt | +0.52 | +0.23 | -0.03 | -0.16 | -0.18 | -0.07 | +0.27 | +1.01 | +4.60 |
| sg13_hv_pmos | ss | +1.64 | +0.77 | +0.14 | -0.37 | -0.62 | -0.58 | +0.75 |  |  |
| sg13_hv_pmos | ff | +0.14 | +0.09 | +0.01 | -0.06 | -0.07 | -0.02 | +0.12 | +0.31 | +0.63 |
| sg13_hv_pmos | sf | +0.50 | +0.22 | -0.03 | -0.16 | -0.18 | -0.07 | +0.26 | +0.98 | +3.90 |
| sg13_hv_pmos | fs | +0.54 | +0.23 | -0.03 | -0.17 | -0.19 | -0.08 | +0.28 | +1.05 | +5.24 |

## 5 Figures

Each figure shows one device at tt. The left plot gives the .noise flicker part (markers) at the frequencies the fit used and the fit (lines) for the lowest and highest current of three lengths, the held-out length dashed. The right plot gives both at 100 Hz over the drain current for every length, with markers only where that frequency is used. `make flicker` writes them, and the same plots at every corner to build/plots/.

![sg13_hv_nmos at tt](figures/flicker_sg13_hv_nmos.png)

![sg13_hv_pmos at tt](figures/flicker_sg13_hv_pmos.png)
